import math

import pytest

from hawkwake import build
from hawkwake.kit import KitError, load
from hawkwake.primitives import mirror
from hawkwake.primitives.magic import Drawing, LayoutError


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load("nokit")


@pytest.mark.parametrize("box", [
    (0, 0, -1.0, 1.0),          # negative width
    (0, 0, 1.0, 0),             # empty
    (0, 0, 1.002, 1.0),         # off the 5 nm grid
    (0, 0, math.nan, 1.0),
    (0, 0, "1.0", 1.0),
    (0, 0, True, 1.0),
])
def test_bad_rectangle_fails(kit, box):
    with pytest.raises(LayoutError):
        Drawing(kit, "bad").rect("m1", *box)


def test_unknown_layer_fails(kit):
    with pytest.raises(KitError, match="no layer 'metal9'"):
        Drawing(kit, "bad").rect("metal9", 0, 0, 1, 1)


def test_port_rules(kit):
    drawing = Drawing(kit, "ports")
    with pytest.raises(LayoutError, match="on metal"):
        drawing.port("A", "poly", 0, 0, 1, 1)
    drawing.port("A", "m1", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="twice"):
        drawing.port("A", "m1", 0, 2, 1, 3)


def test_on_grid_lengths_pass(kit):
    drawing = Drawing(kit, "grid")
    assert drawing.nm(0.005) == 5
    assert drawing.nm(40.0) == 40000


MIRROR = {"primitive": "mirror", "device": "pmos_low_vt", "w": 2.0, "l": 40.0,
          "inputs": 1, "outputs": {"OUTA": 1}}


@pytest.mark.parametrize("change,message", [
    ({"w": -2.0}, "outside its model range"),
    ({"w": 0.3}, "outside its model range"),
    ({"l": 40.003}, "grid"),
    ({"l": 0.2}, "outside its model range"),
    ({"device": "pmos_fast"}, "no device 'pmos_fast'"),
    ({"device": "poly_res_high"}, "not a transistor"),
    ({"inputs": 0}, "at least one unit"),
    ({"outputs": {}}, "at least one output"),
    ({"outputs": {"OUTA": 0}}, "at least one unit"),
    ({"outputs": {"IN": 1}}, "must differ"),
    ({"outputs": [1, 2]}, "table of port names"),
    ({"ratio": 2}, "unknown keys ratio"),
])
def test_bad_mirror_fails(kit, change, message):
    table = dict(MIRROR, **change)
    with pytest.raises((LayoutError, KitError), match=message):
        mirror.from_table(kit, "bad_mirror", table)


def test_mirror_missing_key_fails(kit):
    table = dict(MIRROR)
    del table["l"]
    with pytest.raises(LayoutError, match="missing keys l"):
        mirror.from_table(kit, "bad_mirror", table)


def test_mirror_long_device_is_split_into_series_gates(kit):
    cell = mirror.from_table(kit, "long", MIRROR)
    assert {inst.params["l"] for inst in cell.instances} == {20.0}
    # the odd counts draw each unit as two fingers of two gates; a dummy's two
    # gates both run from its inner node to VDD, so each dummy is one device
    # of two fingers
    assert len(cell.instances) == 2 * 2 + 2 * 2 + 2
    assert sorted(inst.params["nf"] for inst in cell.instances) == [1] * 8 + [2, 2]


def test_placement_is_symmetric():
    order = mirror.placement([("IN", 2), ("A", 2), ("B", 1)])
    assert order == order[::-1]
    assert sorted(order) == ["A"] * 4 + ["B"] * 2 + ["IN"] * 4


def test_missing_or_garbled_cell_table_fails(tmp_path):
    with pytest.raises(LayoutError, match="no cell table"):
        build.read_cells(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[cell.x\nprimitive = ")
    with pytest.raises(LayoutError):
        build.read_cells(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("title = 'no cells'\n")
    with pytest.raises(LayoutError, match="no \\[cell.NAME\\]"):
        build.read_cells(empty)
    unknown = {"x": {"primitive": "inductor"}}
    with pytest.raises(LayoutError, match="unknown primitive"):
        build.cells(load("sky130"), unknown)
