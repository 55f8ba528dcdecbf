import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from hawkwake import gdsfix, magicrun
from hawkwake.kit import load
from hawkwake.primitives import resarray
from hawkwake.primitives.magic import LayoutError

DESIGN = Path(__file__).parent.parent / "design" / "sky130" / "sizes.toml"

GOOD = {"primitive": "resarray", "device": "poly_res_high", "strips": 3, "l": 5.0}


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def test_good_table_builds(kit):
    cell = resarray.from_table(kit, "good", GOOD)
    assert cell.ports == ["A", "B", "VSS"]
    assert len(cell.instances) == 5
    assert [probe[0] for probe in cell.probes] == ["good_n1", "good_n2"]


@pytest.mark.parametrize("change,message", [
    ({"width": 0.35}, "unknown keys width"),
    ({"l": None}, "missing keys l"),
    ({"strips": None}, "missing keys strips"),
    ({"device": None}, "missing keys device"),
    ({"strips": 0}, "strips must be"),
    ({"strips": -2}, "strips must be"),
    ({"strips": 2.0}, "strips must be"),
    ({"dummies": 0}, "dummies must be"),
    ({"dummies": -1}, "dummies must be"),
    ({"l": 0.0}, "above 0"),
    ({"l": -5.0}, "above 0"),
    ({"l": "5"}, "above 0"),
    ({"l": 5.002}, "off the 5 nm grid"),
    ({"l": 0.2}, "outside its model range"),
    ({"device": "poly_res_huge"}, "no device 'poly_res_huge'"),
    ({"device": "nmos"}, "not a resistor"),
    ({"device": "mim"}, "not a resistor"),
])
def test_bad_table_fails(kit, change, message):
    table = dict(GOOD)
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    with pytest.raises(LayoutError, match=message):
        resarray.from_table(kit, "bad", table)


def strip_ohms(role, length):
    """One strip at tt and 27 C by hand, from the combined library's equations."""
    if role == "poly_res_high":
        # res_xhigh_po_0p35: 2000 ohm/sq body and 188.2 ohm um per head, two heads;
        # weff = w - 0.056 - 0.0672 (0.69 - w), leff = l - 0.0592
        weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
        return 2000.0 * (length - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    if role == "poly_res_mid":
        # res_high_po_0p69: 325 ohm/sq body and one head of 345.8 ohm um;
        # weff = w - 0.001, leff = l + 0.247
        weff = 0.69 - 0.001
        return 325.0 * (length + 0.247) / weff + 345.8312 / (weff + 0.1558)
    raise AssertionError(f"no hand calculation for {role}")


@pytest.mark.parametrize("table", [
    None, {"primitive": "resarray", "device": "poly_res_high", "strips": 12, "l": 96.0}])
def test_timing_res_simulates_to_its_strip_count(kit, tmp_path, table):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    if table is None:
        with open(DESIGN, "rb") as handle:
            table = tomllib.load(handle)["cell"]["timing_res"]
    cell = resarray.from_table(kit, "timing_res", table)
    expected = table["strips"] * strip_ohms(table["device"], resarray.extracted_length(kit, table["l"]))

    deck = tmp_path / "timing_res.cir"
    deck.write_text(
        "* timing resistor against its strip count\n"
        f".lib {kit.model_library()} tt\n"
        ".temp 27\n"
        + cell.subckt()
        + "vab a 0 dc 0.1\n"
        "xres a 0 0 timing_res\n"
        ".control\n"
        "op\n"
        "let r = 0.1 / (-i(vab))\n"
        "print r\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
        timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^r = (\S+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(found.group(1))

    assert simulated == pytest.approx(expected, rel=0.02)


# rhigh on sg13g2

SG13G2_DESIGN = Path(__file__).parent.parent / "design" / "sg13g2" / "sizes.toml"
SG13G2_SMALL = {"primitive": "resarray", "device": "poly_res_high", "strips": 3, "l": 5.0}


@pytest.fixture(scope="module")
def sg13g2():
    return load("sg13g2")


def _boxes(cell, layer):
    return [rect for rect in cell.drawing.rects if rect.layer == layer]


def test_sg13g2_cuts_sit_at_the_salblock_space(sg13g2):
    cell = resarray.from_table(sg13g2, "small", SG13G2_SMALL)
    device = sg13g2.device("poly_res_high")
    bodies = _boxes(cell, device.body_layer)
    cuts = _boxes(cell, device.contact_layer)
    assert len(bodies) == 5 and len(cuts) == 10
    space = round(sg13g2.rule("poly_res_body_cut_space") * 1000)
    inset = round(sg13g2.rule("poly_contact_enclosure") * 1000)
    for body in bodies:
        below = [cut for cut in cuts if cut.x0 == body.x0 + inset and cut.y1 <= body.y0]
        above = [cut for cut in cuts if cut.x0 == body.x0 + inset and cut.y0 >= body.y1]
        assert [body.y0 - cut.y1 for cut in below] == [space]
        assert [cut.y0 - body.y1 for cut in above] == [space]
        assert all(cut.x1 == body.x1 - inset for cut in below + above)
    # Magic's l is the body alone on this kit
    assert resarray.extracted_length(sg13g2, 5.0) == 5.0
    assert {inst.params["l"] for inst in cell.instances} == {5.0}


def _resistor_gds(path, implant, tap=None, body=(0, 0, 500, 5000)):
    """A GDS with one PolyRes body, pSD boxes and an optional Activ box, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("res")
    cell.shapes(layout.layer(128, 0)).insert(db.Box(*body))
    for box in implant:
        cell.shapes(layout.layer(14, 0)).insert(db.Box(*box))
    if tap:
        cell.shapes(layout.layer(1, 0)).insert(db.Box(*tap))
    layout.write(str(path))
    return path


def _layer(path, number):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell("res").begin_shapes_rec(layout.layer(number, 0))).merged()


def test_gds_step_copies_the_implant(sg13g2, tmp_path):
    implant = (-180, -610, 680, 5610)
    gds = _resistor_gds(tmp_path / "res.gds", [implant, (2000, 0, 2500, 500)],
                        tap=(1060, 0, 1360, 5000))
    assert gdsfix.apply(sg13g2, gds, "res") == 1
    expected = db.Region(db.Box(*implant))
    for number in (7, 111):
        assert (_layer(gds, number) ^ expected).is_empty()
    # the pSD of the tap gets neither layer
    assert _layer(gds, 14).count() == 2


def test_gds_step_refuses_an_implant_on_a_tap(sg13g2, tmp_path):
    implant = (-180, -610, 680, 5610)
    clear = _resistor_gds(tmp_path / "clear.gds", [implant], tap=(685, 0, 985, 5000))
    assert gdsfix.apply(sg13g2, clear, "res") == 1
    touching = _resistor_gds(tmp_path / "touching.gds", [implant], tap=(675, 0, 975, 5000))
    with pytest.raises(gdsfix.GdsError, match="reaches diffusion at"):
        gdsfix.apply(sg13g2, touching, "res")


def test_gds_step_refuses_a_bare_body(sg13g2, tmp_path):
    gds = _resistor_gds(tmp_path / "bare.gds", [(-180, -610, 680, 2000)])
    with pytest.raises(gdsfix.GdsError, match="has no implant over it"):
        gdsfix.apply(sg13g2, gds, "res")


def test_gds_step_fails_on_bad_input(sg13g2, tmp_path):
    with pytest.raises(gdsfix.GdsError, match="no GDS at"):
        gdsfix.apply(sg13g2, tmp_path / "absent.gds", "res")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(gdsfix.GdsError):
        gdsfix.apply(sg13g2, garbled, "res")
    gds = _resistor_gds(tmp_path / "res.gds", [(-180, -610, 680, 5610)])
    with pytest.raises(gdsfix.GdsError, match="no cell other"):
        gdsfix.apply(sg13g2, gds, "other")


def test_gds_step_leaves_sky130_alone(kit, tmp_path):
    gds = _resistor_gds(tmp_path / "res.gds", [(-180, -610, 680, 5610)])
    before = gds.read_bytes()
    assert gdsfix.apply(kit, gds, "res") == 0
    assert gds.read_bytes() == before


def test_sg13g2_layout_carries_nsd_and_extblock(sg13g2, tmp_path):
    cell = resarray.from_table(sg13g2, "small", dict(SG13G2_SMALL, ring=True))
    gds = magicrun.write(sg13g2, cell, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("small")

    def region(number, datatype=0):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    over = region(14).interacting(region(128))
    assert over.count() == 1
    assert (region(7) ^ over).is_empty() and (region(111) ^ over).is_empty()
    # the ring's own pSD stays apart
    assert region(14).count() == 2


# rhigh in the kit's corner libraries: R = rsh l / (w - 0.08) + 2 (80 ohm um) / w,
# where 0.08 um is the model's weff (w - 0.04 um) with its xw of -0.04 um, and
# 80 ohm um is rzspec, the resistance of each head
RHIGH_SHEET = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}


def rhigh_ohms(corner, w, l):
    return RHIGH_SHEET[corner] * l / (w - 0.08) + 2 * 80.0 / w


def _simulate_rhigh(kit, folder, corner, lines):
    folder.mkdir()
    environment = dict(os.environ, **kit.spice.setup(folder))
    deck = folder / "rhigh.cir"
    deck.write_text("\n".join([
        f"* rhigh strips at res {corner}, 27 C",
        kit.spice.header("tt", res=corner).rstrip("\n"),
        *lines,
        ".control",
        "set temp = 27",
        "op",
        "let one = 1 / (-i(vone))",
        "let whole = 0.1 / (-i(vall))",
        "print one whole",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    values = dict(re.findall(r"^(one|whole) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"one", "whole"}, log[-2000:]
    return float(values["one"]), float(values["whole"])


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_rhigh_strip_and_timing_res_match_hand_values(sg13g2, tmp_path, corner):
    with open(SG13G2_DESIGN, "rb") as handle:
        table = tomllib.load(handle)["cell"]["timing_res"]
    cell = resarray.from_table(sg13g2, "timing_res", table)
    device = sg13g2.device(table["device"])
    spice = sg13g2.spice

    # the drawn strips as the kit's instance lines, so units follow the kit
    nets = {"A": "a", "B": "0", "VSS": "0"}
    lines = ["vone one 0 dc 1", spice.instance("one", table["device"], ("one", "0", "0"),
                                               w=device.w_min, l=10.0),
             "vall a 0 dc 0.1"]
    for index, instance in enumerate(cell.instances):
        lines.append(spice.instance(f"s{index}", table["device"],
                                    [nets.get(net, net) for net in instance.nets],
                                    w=instance.params["w"], l=instance.params["l"]))
    one, whole = _simulate_rhigh(sg13g2, tmp_path / corner, corner, lines)

    # kohm, because approx would let anything pass under its 1e-12 absolute floor
    strip = rhigh_ohms(corner, device.w_min, 10.0)
    timing = table["strips"] * rhigh_ohms(corner, device.w_min, resarray.extracted_length(
        sg13g2, table["l"]))
    assert one / 1000 == pytest.approx(strip / 1000, rel=0.002, abs=0)
    assert whole / 1000 == pytest.approx(timing / 1000, rel=0.002, abs=0)
