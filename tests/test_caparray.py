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
