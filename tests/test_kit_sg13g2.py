import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hawkwake.kit import KitError, load
from hawkwake.sizing.sweep import run_deck

TEMPERATURES = (-40, 27, 125)

# architecture table, mV and kohm at -40 / 27 / 125 C
NMOS_LONG = (445, 441, 441)
NMOS_SHORT = (249, 200, 118)
PMOS = (580, 587, 579)
RHIGH = (188.8, 162.2, 128.9)

CAP_W = CAP_L = 20.0

CORNERS = {"tt": ("tt", "typ", "typ"), "ss": ("ss", "wcs", "wcs"), "ff": ("ff", "bcs", "bcs")}


@pytest.fixture(scope="module")
def kit():
    return load("sg13g2")


def bench(spice):
    # the pMOS point of the table is taken at 50 nA, like the nMOS ones
    return [
        "i1 0 g1 50n", spice.instance("m1", "nmos", ("g1", "g1", "0", "0"), w=0.15, l=40),
        "i2 0 g2 50n", spice.instance("m2", "nmos", ("g2", "g2", "0", "0"), w=1, l=4),
        "i3 0 s3 50n", spice.instance("m3", "pmos", ("0", "0", "s3", "s3"), w=0.15, l=10),
        "vr r 0 1", spice.instance("r1", "poly_res_high", ("r", "0", "0"), w=0.5, l=50),
        "vc c 0 dc 0 ac 1", spice.instance("c1", "mim", ("c", "0"), w=CAP_W, l=CAP_L),
    ]


def simulate(kit, folder, process, res, cap):
    folder.mkdir()
    spice = kit.spice
    environment = dict(os.environ, **spice.setup(folder))
    deck = folder / "check.sp"
    deck.write_text("\n".join([
        f"* sg13g2 kit check at {process}, res {res}, cap {cap}",
        spice.header(process, res, cap).rstrip("\n"),
        *bench(spice),
        ".control",
        f"foreach t {' '.join(map(str, TEMPERATURES))}",
        "  set temp = $t",
        "  op",
        "  print v(g1) v(g2) v(s3) i(vr)",
        "end",
        "set temp = 27",
        "ac lin 1 1meg 1meg",
        "print imag(i(vc))",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?i)\berror\b|unknown model|can't find", log), log[-2000:]
    values = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout):
        values.setdefault(name, []).append(float(value))
    return values


@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory):
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    assert "ngspice-45" in version, version
    folder = tmp_path_factory.mktemp("sg13g2")
    return {name: simulate(kit, folder / name, *corner) for name, corner in CORNERS.items()}


def section_value(file, section, name):
    text = (load("sg13g2").model_library() / file).read_text()
    body = re.search(rf"(?ms)^\.LIB {section}\s*$(.*?)^\.ENDL", text)[1]
    value = re.search(rf"(?m)^\s*\.param {name}\s*=\s*(\S+)\s*$", body)[1]
    assert re.fullmatch(r"[\d.eE+\-*]+", value), value
    return eval(value)


def test_load(kit):
    assert (kit.name, kit.tech, kit.vdd, kit.grid_nm) == ("sg13g2", "ihp-sg13g2", 1.2, 5)
    assert kit.device("pmos_low_vt").model == kit.device("pmos").model == "sg13_lv_pmos"
    assert kit.magicrc().exists() and kit.model_library().is_dir()
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load("nokit")


def test_header_names_sections_of_the_kit(kit):
    lines = kit.spice.header("sf", "wcs", "bcs", mismatch=True).splitlines()
    expected = ["mos_sf_mismatch", "mos_sf_mismatch", "res_wcs_mismatch", "cap_bcs_mismatch",
                "hbt_typ_mismatch", "dio_tt"]
    assert [line.split()[2] for line in lines[:-1]] == expected
    for line in lines[:-1]:
        _, path, section = line.split()
        assert re.search(rf"(?m)^\.LIB {section}\s*$", Path(path).read_text())
    assert lines[-1] == f".include {kit.model_library() / 'sg13g2_bondpad.lib'}"


def test_instance_lines(kit):
    spice = kit.spice
    assert spice.instance("m1", "nmos", ("d", "g", "s", "b"), w=1, l=0.15) == \
        "xm1 d g s b sg13_lv_nmos w=1u l=0.15u ng=1"
    assert spice.instance("r1", "poly_res_high", ("a", "b", "0"), w=0.5, l=50) == \
        "xr1 a b 0 rhigh w=0.5u l=50u b=0"
    assert spice.instance("c1", "mim", ("t", "b"), w=7, l=7) == "xc1 t b cap_cmim w=7u l=7u"


def test_typical_corner_matches_architecture(runs):
    tt = runs["tt"]
    for name, table in (("v(g1)", NMOS_LONG), ("v(g2)", NMOS_SHORT), ("v(s3)", PMOS)):
        for value, expected in zip(tt[name], table):
            assert value * 1000 == pytest.approx(expected, abs=15), (name, tt[name])
    for current, expected in zip(tt["i(vr)"], RHIGH):
        assert 1 / abs(current) / 1000 == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_corner_headers_move_every_device(runs, corner):
    process, res, cap = CORNERS[corner]
    tt, other = runs["tt"], runs[corner]
    sign = 1 if process == "ss" else -1
    for name in ("v(g1)", "v(g2)", "v(s3)"):
        assert all(sign * (value - typical) > 0.01 for value, typical in zip(other[name], tt[name]))

    ratio = section_value("cornerRES.lib", f"res_{res}", "rsh_rhigh") / \
        section_value("cornerRES.lib", "res_typ", "rsh_rhigh")
    for current, typical in zip(other["i(vr)"], tt["i(vr)"]):
        assert typical / current == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_mim_follows_area_capacitance(runs, corner):
    # cmim_core takes its lengths in um, so cap_carea is per um2
    carea = section_value("cornerCAP.lib", f"cap_{CORNERS[corner][2]}", "cap_carea")
    capacitance = abs(runs[corner]["imag(i(vc))"][0]) / (2 * math.pi * 1e6)
    assert 1e15 * capacitance == pytest.approx(1e15 * carea * CAP_W * CAP_L, rel=0.02, abs=0)


def mismatch_parameters(folder):
    text = (folder / "sg13g2_moslv_mismatch.lib").read_text()
    return {name: float(value) for name, value in re.findall(r"\.param (\w+)\s*=\s*(\S+)", text)}


@pytest.mark.parametrize("role,prefix", [("nmos", "sg13g2_lv_nmos"), ("pmos", "sg13g2_lv_pmos")])
def test_mismatch_scales_with_area(kit, role, prefix):
    parameters = mismatch_parameters(kit.model_library())
    for w, l in ((0.15, 40), (1, 4), (10, 10)):
        threshold, factor = kit.spice.mismatch(role, w, l)
        assert threshold * math.sqrt(w * l) == pytest.approx(parameters[f"{prefix}_delvto_mm"])
        # the area term, and the fixed width and length draws in metres
        area = parameters[f"{prefix}_factuo_mm"] / math.sqrt(w * l)
        width = parameters[f"{prefix}_dw_mm"] / (w * 1e-6)
        length = parameters[f"{prefix}_dl_mm"] / (l * 1e-6)
        assert factor == pytest.approx(math.sqrt(area ** 2 + width ** 2 + length ** 2))
        assert factor > area


def test_mismatch_is_read_from_the_kit(kit, tmp_path, monkeypatch):
    source = kit.model_library()
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(source / "sg13g2_moslv_mod_mismatch.lib", models)
    text = (source / "sg13g2_moslv_mismatch.lib").read_text()
    planted = re.sub(r"(sg13g2_lv_nmos_delvto_mm\s*=\s*)(\S+)",
                     lambda found: f"{found[1]}{2 * float(found[2])}", text)
    assert planted != text
    (models / "sg13g2_moslv_mismatch.lib").write_text(planted)

    before = kit.spice.mismatch("nmos", 1, 4)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    after = kit.spice.mismatch("nmos", 1, 4)
    assert after[0] == pytest.approx(2 * before[0])
    assert after[1] == pytest.approx(before[1])


def test_bad_names_fail(kit):
    spice = kit.spice
    for call in (lambda: spice.header("typical"),
                 lambda: spice.header("tt", res="low"),
                 lambda: spice.header("tt", cap="high"),
                 lambda: spice.instance("m1", "nfet", ("d", "g", "s", "b"), w=1, l=1),
                 lambda: spice.instance("m1", "nmos", ("d", "g", "s"), w=1, l=1),
                 lambda: spice.instance("m1", "nmos", ("d", "g", "s", "b"), w=0.3, l=1, ng=4),
                 lambda: spice.mismatch("nfet", 1, 1),
                 lambda: spice.mismatch("mim", 10, 10)):
        with pytest.raises(KitError):
            call()


# layout facts

def magic_tech(kit):
    return (kit.magicrc().parent / "ihp-sg13g2.tech").read_text()


def tech_section(text, name):
    found = re.search(rf"(?ms)^{name}\s*$(.*?)^end\s*$", text)
    assert found, name
    return [line.split("#")[0].split() for line in found[1].splitlines()
            if line.split("#")[0].strip()]


def type_names(text):
    """Every name and alias of a Magic type, mapped to the type's first name."""
    names = {}
    for words in tech_section(text, "types"):
        aliases = words[-1].split(",")
        for alias in aliases:
            names[alias] = aliases[0]
    return names


def test_layers_are_types_of_magics_tech(kit):
    names = type_names(magic_tech(kit))
    assert sorted(set(kit.layers.values()) - set(names)) == []


# contact layer, and the abstract layers it joins
JOINS = {
    "ndiff_contact": ("ndiff", "li"), "pdiff_contact": ("pdiff", "li"),
    "ptap_contact": ("ptap", "li"), "ntap_contact": ("ntap", "li"),
    "hv_ndiff_contact": ("hv_ndiff", "li"), "hv_ptap_contact": ("hv_ptap", "li"),
    "poly_contact": ("poly", "li"),
    "mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
}


def test_contacts_join_one_level_up(kit):
    text = magic_tech(kit)
    names = type_names(text)
    joined = {names[words[0]]: {names[word] for word in words[1:]}
              for words in tech_section(text, "contact") if words[0] in names}
    for contact, (lower, upper) in JOINS.items():
        canonical = names[kit.layer(contact)]
        assert joined[canonical] == {names[kit.layer(lower)], names[kit.layer(upper)]}, contact


def primitive_rules():
    folder = Path(__file__).parent.parent / "hawkwake" / "primitives"
    found = set()
    for name in ("mirror", "pair", "devicerow", "guardring", "wiring", "mosrow"):
        found |= set(re.findall(r'rule\("(\w+)"\)', (folder / f"{name}.py").read_text()))
    # the cut, size and enclosure rules that wiring names in its table of vias
    found |= set(re.findall(r'"(\w+_(?:drawn|enclosure)|via\d|mcon)"',
                            (folder / "wiring.py").read_text()))
    return found


def test_rules_cover_the_mos_primitives(kit):
    needed = primitive_rules()
    assert {"contact", "li_width", "mcon_drawn", "m1_via1_enclosure"} <= needed
    assert sorted(needed - set(kit.rules)) == []
    for key, value in kit.rules.items():
        assert round(value * 1000) % kit.grid_nm == 0, key


def test_mos_devices_draw_on_kit_layers(kit):
    for role in ("nmos", "pmos", "pmos_low_vt", "nmos_thick_oxide"):
        device = kit.device(role)
        for field in ("gate_layer", "diff_layer", "contact_layer", "tap_layer",
                      "tap_contact_layer"):
            kit.layer(getattr(device, field))
        assert (device.well_layer == "nwell") == (device.polarity == "p")
    # one ThickGateOx over the thick-oxide device and its taps
    names = type_names(magic_tech(kit))
    thick = kit.device("nmos_thick_oxide")
    assert [names[kit.layer(getattr(thick, field))] for field in
            ("gate_layer", "diff_layer", "tap_layer")] == ["hvnmos", "hvndiff", "hvpsubdiff"]


@pytest.mark.parametrize("role,w,l", [("nmos_thick_oxide", 0.3, 1.0), ("nmos", 0.3, 0.5)])
def test_drain_current_names_the_device(kit, tmp_path, role, w, l):
    vector = kit.spice.drain_current("xa.x1", role)
    lines = ["* drain current", kit.spice.header("tt"), ".subckt cell D G S B",
             kit.spice.instance("1", role, ("D", "G", "S", "B"), w=w, l=l), ".ends cell",
             "vd d 0 0.4", "vg g 0 1.2", "xa d g 0 0 cell",
             ".control", f"save {vector} i(vd)", "op", f"print {vector}", "print i(vd)", ".endc", ".end"]
    output = run_deck(kit, tmp_path, "drain", "\n".join(lines) + "\n")
    found = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M)}
    assert found[vector] > 1e-7
    assert found[vector] == pytest.approx(-found["i(vd)"], rel=1e-6)


def test_drain_current_of_a_resistor_fails(kit):
    with pytest.raises(KitError, match="no drain current"):
        kit.spice.drain_current("xa.x1", "poly_res_high")
