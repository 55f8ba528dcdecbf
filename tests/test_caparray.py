import dataclasses
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hawkwake import magicrun
from hawkwake.kit import load
from hawkwake.primitives import caparray
from hawkwake.primitives.magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
GOOD = {"primitive": "caparray", "device": "mim", "unit_w": 3.0, "unit_l": 4.0, "units": 4}

# sky130_fd_pr__cap_mim_m3_1 in the combined library: sw_cap_mim_ca and sw_cap_mim_dw
AREA_CAP = 2e-15          # F/um2
EDGE_GROWTH = 0.15        # um, added to w and to l


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def _timing_cap():
    with open(ROOT / "design" / "sky130" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)["cell"]["timing_cap"]


def _table(**changes):
    table = dict(GOOD, **changes)
    return {key: value for key, value in table.items() if value is not None}


@pytest.mark.parametrize("changes,message", [
    ({"colour": "red"}, "unknown keys colour"),
    ({"units": None}, "missing keys units"),
    ({"unit_w": -3.0}, "must be positive"),
    ({"unit_l": 0}, "must be positive"),
    ({"unit_w": 3.002}, "off the 5 nm grid"),
    ({"unit_l": 1.5}, "outside the mim range"),
    ({"unit_w": 40.0}, "outside the mim range"),
    ({"unit_l": "4"}, "not a length"),
    ({"units": 3}, "even number"),
    ({"units": 0}, "even number"),
    ({"units": 4.0}, "not a whole number"),
    ({"device": "flux_cap"}, "no device 'flux_cap'"),
    ({"device": "nmos"}, "not a capacitor"),
    ({"dummy_ring": "yes"}, "true or false"),
])
def test_bad_table_fails(kit, changes, message):
    with pytest.raises(LayoutError, match=message):
        caparray.from_table(kit, "bad", _table(**changes))


def _drawn_units(kit, cell):
    """(top plate net, x, y) of every unit body, in nm, paired with its instance."""
    layer = kit.device("mim").body_layer
    bodies = [rect for rect in cell.drawing.rects if rect.layer == layer]
    assert len(bodies) == len(cell.instances)
    return [(instance.nets[0], (rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)
            for instance, rect in zip(cell.instances, bodies)]


@pytest.mark.parametrize("units,unit_w,unit_l,ring", [
    (2, 2.0, 2.0, True), (4, 3.0, 4.0, True), (6, 2.5, 2.0, False),
    (8, 5.77, 5.77, True), (12, 2.0, 6.0, True), (16, 4.0, 4.0, False),
])
def test_capacitors_share_count_and_centroid(kit, units, unit_w, unit_l, ring):
    cell = caparray.from_table(kit, "pair", _table(
        units=units, unit_w=unit_w, unit_l=unit_l, dummy_ring=ring))
    drawn = _drawn_units(kit, cell)
    centroids = {}
    for net in caparray.PLATES:
        points = [(x, y) for name, x, y in drawn if name == net]
        assert len(points) == units
        centroids[net] = (sum(x for x, _ in points) / units, sum(y for _, y in points) / units)
    first, second = (centroids[net] for net in caparray.PLATES)
    assert first == pytest.approx(second, abs=1e-6)
    dummies = [name for name, _, _ in drawn if name == caparray.COMMON]
    assert len(dummies) == (len(drawn) - 2 * units)
    assert bool(dummies) == ring


@pytest.mark.parametrize("table", [
    _timing_cap(), _table(unit_w=2.5, unit_l=2.0, units=6, dummy_ring=False)])
def test_array_is_drc_clean(kit, table, tmp_path):
    cell = caparray.from_table(kit, "caparray_drc", table)
    magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, cell.name, tmp_path) == []


def test_timing_cap_simulates_to_hand_value(kit, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    table = _timing_cap()
    cell = caparray.from_table(kit, "timing_cap", table)
    (tmp_path / "timing_cap.spice").write_text(cell.subckt())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    # each plate driven alone at 100 kHz, the other plate held at VSS
    (tmp_path / "bench.cir").write_text(f"""* timing_cap plate capacitance at 100 kHz
.lib {kit.model_library()} {kit.corners["tt"]}
.include timing_cap.spice
xa ca 0 0 timing_cap
xb 0 cb 0 timing_cap
va ca 0 dc 0 ac 1
vb cb 0 dc 0 ac 1
.control
ac lin 1 100k 100k
let cap_a = abs(imag(i(va))) / (2 * pi * 100e3)
let cap_b = abs(imag(i(vb))) / (2 * pi * 100e3)
print cap_a cap_b
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", "bench.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    values = dict(re.findall(r"^(cap_[ab]) = (\S+)$", output, re.M))
    assert set(values) == {"cap_a", "cap_b"}, output[-2000:]

    # in fF, because approx would let anything pass under its 1e-12 absolute floor
    hand = (table["units"] * AREA_CAP
            * (table["unit_w"] + EDGE_GROWTH) * (table["unit_l"] + EDGE_GROWTH))
    for name in ("cap_a", "cap_b"):
        assert 1e15 * float(values[name]) == pytest.approx(1e15 * hand, rel=0.02, abs=0)


# cap_cmim on sg13g2

SG13G2_DESIGN = ROOT / "design" / "sg13g2" / "sizes.toml"

# cmim_core in the kit's corner libraries: cap_carea per um2 (1.5 fF, times 0.9
# at bcs and 1.1 at wcs) and a fixed 40 aF per um of perimeter.  Magic's own
# cap_cmim generator sizes with 0.19 fF/um instead; no figure here uses it.
CMIM_AREA = {"typ": 1.5, "bcs": 0.9 * 1.5, "wcs": 1.1 * 1.5}     # fF/um2
CMIM_EDGE = 0.04                                                  # fF/um
GENERATOR_EDGE = 0.19                                             # fF/um


def cmim_ff(corner, w, l, edge=CMIM_EDGE):
    return CMIM_AREA[corner] * w * l + edge * 2 * (w + l)


@pytest.fixture(scope="module")
def sg13g2():
    return load("sg13g2")


def _sg13g2_timing_cap():
    with open(SG13G2_DESIGN, "rb") as handle:
        return tomllib.load(handle)["cell"]["timing_cap"]


def test_sg13g2_plates_come_from_the_device(sg13g2):
    cell = caparray.from_table(sg13g2, "pair", _sg13g2_timing_cap())
    device = sg13g2.device("mim")
    layers = {rect.layer for rect in cell.drawing.rects}
    assert layers == {device.body_layer, device.contact_layer, device.plate_layer,
                      device.top_layer, device.plate_via_layer}
    ports = {port.name: port.rect.layer for port in cell.drawing.ports}
    assert ports == {"CA": device.top_layer, "CB": device.top_layer, "VSS": device.plate_layer}


def test_a_capacitor_without_plates_fails(sg13g2, monkeypatch):
    bare = dataclasses.replace(sg13g2.device("mim"), plate_via_layer="")
    monkeypatch.setitem(sg13g2.devices, "mim", bare)
    with pytest.raises(LayoutError, match="names no plate, top or via layer"):
        caparray.from_table(sg13g2, "bad", _sg13g2_timing_cap())


@pytest.mark.parametrize("table", [
    _sg13g2_timing_cap(), _table(unit_w=2.5, unit_l=2.0, units=6, dummy_ring=False)])
def test_sg13g2_array_is_drc_clean(sg13g2, table, tmp_path):
    cell = caparray.from_table(sg13g2, "caparray_drc", table)
    magicrun.write(sg13g2, cell, tmp_path)
    assert magicrun.drc(sg13g2, cell.name, tmp_path) == []


def _simulate_cmim(kit, folder, corner, lines):
    folder.mkdir()
    environment = dict(os.environ, **kit.spice.setup(folder))
    deck = folder / "cmim.cir"
    deck.write_text("\n".join([
        f"* cap_cmim unit and timing capacitor at cap {corner}, 100 kHz",
        kit.spice.header("tt", cap=corner).rstrip("\n"),
        *lines,
        ".control",
        "set temp = 27",
        "ac lin 1 100k 100k",
        "let unit = abs(imag(i(vunit))) / (2 * pi * 100e3)",
        "let cap_a = abs(imag(i(va))) / (2 * pi * 100e3)",
        "let cap_b = abs(imag(i(vb))) / (2 * pi * 100e3)",
        "print unit cap_a cap_b",
        ".endc",
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    values = dict(re.findall(r"^(unit|cap_a|cap_b) = (\S+)$", done.stdout, re.M))
    assert set(values) == {"unit", "cap_a", "cap_b"}, log[-2000:]
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_cmim_unit_and_timing_cap_match_hand_values(sg13g2, tmp_path, corner):
    table = _sg13g2_timing_cap()
    cell = caparray.from_table(sg13g2, "timing_cap", table)
    spice = sg13g2.spice
    side_w, side_l = table["unit_w"], table["unit_l"]

    # the drawn units as the kit's instance lines; each plate is driven alone
    # with the other plate and the dummies held at ground
    lines = ["vunit unit 0 dc 0 ac 1",
             spice.instance("unit", "mim", ("unit", "0"), w=side_w, l=side_l),
             "va ca 0 dc 0 ac 1", "vb cb 0 dc 0 ac 1"]
    nets = {"CA": "ca", "CB": "cb", "VSS": "0"}
    for index, instance in enumerate(cell.instances):
        lines.append(spice.instance(f"u{index}", "mim", [nets[net] for net in instance.nets],
                                    w=instance.params["w"], l=instance.params["l"]))
    values = _simulate_cmim(sg13g2, tmp_path / corner, corner, lines)

    # in fF, because approx would let anything pass under its 1e-12 absolute floor
    unit = cmim_ff(corner, side_w, side_l)
    assert 1e15 * values["unit"] == pytest.approx(unit, rel=0.002, abs=0)
    for name in ("cap_a", "cap_b"):
        assert 1e15 * values[name] == pytest.approx(table["units"] * unit, rel=0.002, abs=0)

    # the generator's edge term would read this unit 5 to 6 % high
    assert cmim_ff(corner, side_w, side_l, GENERATOR_EDGE) > 1.05 * unit
