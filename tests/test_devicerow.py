import tomllib
from pathlib import Path

import pytest

from hawkwake import build, magicrun
from hawkwake.kit import load
from hawkwake.primitives import devicerow
from hawkwake.primitives.magic import LayoutError

CASES = Path(__file__).parent / "cases" / "extraction" / "devicerow_sky130.toml"

with open(CASES, "rb") as handle:
    TABLES = tomllib.load(handle)["cell"]
SWITCH = TABLES["devicerow_switch"]
FINGERS = TABLES["devicerow_fingers"]
LONG = {"primitive": "devicerow", "device": "pmos", "w": 1.0, "l": 0.5, "fingers": 40,
        "dummies": True}


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def _islands(kit, table, cell):
    layer = kit.device(table["device"]).diff_layer
    return sorted((rect for rect in cell.drawing.rects if rect.layer == layer),
                  key=lambda rect: rect.x0)


def _taps(kit, table, cell):
    layer = kit.device(table["device"]).tap_layer
    return sorted((rect for rect in cell.drawing.rects if rect.layer == layer),
                  key=lambda rect: rect.x0)


@pytest.mark.parametrize("name", ["devicerow_switch", "devicerow_fingers", "devicerow_stack"])
def test_row_is_drc_clean(kit, name, tmp_path):
    cell = devicerow.from_table(kit, name, TABLES[name])
    magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, cell.name, tmp_path) == []


def test_long_row_is_split_by_taps_and_drc_clean(kit, tmp_path):
    cell = devicerow.from_table(kit, "long_row", LONG)
    islands, taps = _islands(kit, LONG, cell), _taps(kit, LONG, cell)
    assert len(islands) == 42
    assert len(taps) == 3
    reach = round(1000 * kit.rule("latchup_tap_distance"))
    for rect in islands:
        nearest = min(max(tap.x0 - rect.x1, rect.x0 - tap.x1, 0) for tap in taps)
        assert nearest + rect.width / 2 <= reach
    magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, cell.name, tmp_path) == []


def test_widest_finger_within_the_latch_up_distance_builds(kit):
    # 0.64 um from the tap column to the island, 14 um of reach to its centre
    cell = devicerow.from_table(kit, "wide", dict(SWITCH, w=26.72))
    islands, taps = _islands(kit, SWITCH, cell), _taps(kit, SWITCH, cell)
    reach = round(1000 * (kit.rule("latchup_tap_distance") - devicerow.LATCHUP_MARGIN))
    assert len(taps) == len(islands) + 1 == 4
    for rect in islands:
        nearest = min(max(tap.x0 - rect.x1, rect.x0 - tap.x1, 0) for tap in taps)
        assert nearest + rect.width / 2 == reach


@pytest.mark.parametrize("table,ports", [
    (SWITCH, ["D", "G", "S", "VSS"]),
    (FINGERS, ["D", "G", "S", "VDD"]),
    (dict(SWITCH, body="B"), ["D", "G", "S", "B"]),
])
def test_ports(kit, table, ports):
    cell = devicerow.from_table(kit, "ports", table)
    assert cell.ports == ports
    assert {port.rect.layer for port in cell.drawing.ports} == {"m1"}
    assert cell.subckt().splitlines()[0] == ".subckt ports " + " ".join(ports)


def test_dummies_sit_at_the_active_gap_on_the_body(kit):
    cell = devicerow.from_table(kit, "dummies", dict(SWITCH, fingers=3))
    islands = _islands(kit, SWITCH, cell)
    assert len(islands) == 5
    gap = round(1000 * kit.rule("diff_space"))
    assert {right.x0 - left.x1 for left, right in zip(islands, islands[1:])} == {gap}
    assert [(inst.nets, inst.params["nf"]) for inst in cell.instances] == [
        (("VSS", "G", "VSS", "VSS"), 2), (("D", "G", "S", "VSS"), 3)]
    active = {round(2000 * x) for _, x, _ in cell.fingers}
    assert [rect.x0 + rect.x1 in active for rect in islands] == [False, True, True, True, False]


def test_fingers_merge_into_one_device(kit):
    cell = devicerow.from_table(kit, "fingers", FINGERS)
    assert len(cell.instances) == 1
    params = cell.instances[0].params
    assert params["nf"] == 4
    assert params["w"] == pytest.approx(4 * FINGERS["w"])
    assert cell.instances[0].nets == ("D", "G", "S", "VDD")


@pytest.mark.parametrize("l,stack,gates,gate_l", [
    (5.0, 1, 1, 5.0),
    (5.0, 2, 2, 5.0),
    (25.0, 1, 2, 12.5),
    (25.0, 3, 6, 12.5),
])
def test_series_gates_per_finger(kit, l, stack, gates, gate_l):
    table = {"device": "nmos", "w": 0.42, "l": l, "fingers": 2, "stack": stack}
    cell = devicerow.from_table(kit, "series", table)
    assert len(cell.instances) == (1 if gates == 1 else 2 * gates)
    assert {inst.params["l"] for inst in cell.instances} == {gate_l}
    assert sum(inst.params["nf"] for inst in cell.instances) == 2 * gates
    for end in ("S", "D"):
        touching = [inst for inst in cell.instances if end in inst.nets[::2]]
        assert sum(inst.params["nf"] for inst in touching) == 2, end


@pytest.mark.parametrize("change,message", [
    ({"fingers": 0}, "fingers must be a whole number of at least 1, not 0"),
    ({"fingers": 2.0}, "fingers must be a whole number"),
    ({"fingers": True}, "fingers must be a whole number"),
    ({"stack": 0}, "stack must be a whole number of at least 1, not 0"),
    ({"dummies": 1}, "dummies must be true or false, not 1"),
    ({"w": 0.4}, r"sky130_fd_pr__nfet_01v8: w = 0.4 um is outside its model range 0.42"),
    ({"w": 0.0}, "w must be a length above 0 um"),
    ({"w": "0.42"}, "w must be a length above 0 um"),
    ({"w": 26.725}, "w = 26.725 um reaches farther from its taps than the latch-up distance"),
    ({"l": 0.1}, "l = 0.1 um is outside its model range 0.15"),
    ({"l": 5.002}, "off the 5 nm grid"),
    ({"l": 20.005}, "l = 20.005 um does not split into 2 gates on the 5 nm grid"),
    ({"device": "poly_res_mid"}, "poly_res_mid is a res device, not a transistor"),
    ({"device": "mim"}, "mim is a cap device, not a transistor"),
    ({"device": "nmos_huge"}, "no device 'nmos_huge'"),
    ({"body": "S"}, "the body port must be a name other than D, G, S, not 'S'"),
    ({"body": "a b"}, "the body port must be a name"),
    ({"width": 0.42}, "unknown keys width"),
    ({"fingers": None}, "missing keys fingers"),
    ({"l": None}, "missing keys l"),
])
def test_bad_table_fails(kit, change, message):
    table = dict(SWITCH)
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    with pytest.raises(LayoutError, match=message):
        devicerow.from_table(kit, "bad", table)


def test_build_knows_the_row(kit):
    cell = build.cells(kit, {"row": SWITCH})[0]
    assert cell.name == "row"


@pytest.mark.parametrize("islands,most,sizes", [
    (1, 20, [1]),
    (9, 4, [3, 3, 3]),
    (10, 4, [4, 3, 3]),
    (42, 21, [21, 21]),
    (43, 21, [15, 14, 14]),
])
def test_group_sizes(islands, most, sizes):
    assert devicerow.group_sizes(islands, most) == sizes


@pytest.mark.parametrize("islands,most", [(0, 4), (4, 0)])
def test_group_sizes_refuse_nothing(islands, most):
    with pytest.raises(LayoutError, match="do not split"):
        devicerow.group_sizes(islands, most)
