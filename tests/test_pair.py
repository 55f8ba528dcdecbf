import tomllib
from pathlib import Path

import pytest

from hawkwake import magicrun
from hawkwake.kit import load
from hawkwake.primitives import pair
from hawkwake.primitives.magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def _committed():
    with open(ROOT / "design" / "sky130" / "sizes.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    return {name: cells[name] for name in ("comparator_pair", "reference_pair")}


COMMITTED = _committed()
NMOS = {"primitive": "pair", "device": "nmos", "w": 2.0, "l": 1.0}
SERIES = {"primitive": "pair", "device": "pmos_low_vt", "w": 0.8, "l": 30.0,
          "fingers_a": 4, "fingers_b": 4}
# the SG13G2 reference pair, M1 against M2 of design/sg13g2/sizes.toml
REFERENCE_SG13G2 = {"primitive": "pair", "device": "nmos", "w": 0.5, "l": 20, "fingers_a": 2,
                    "w_b": 0.3, "l_b": 40, "fingers_b": 1, "ring": True}
UNEQUAL = [
    pytest.param("sky130", dict(NMOS, fingers_a=2, w_b=1.0, l_b=3.0, fingers_b=6), id="unequal_even"),
    pytest.param("sky130", dict(NMOS, w=0.6, l=40.0, fingers_a=1, w_b=2.0, fingers_b=3),
                 id="unequal_series_a"),
    pytest.param("sky130", dict(SERIES, w=1.0, l=16.0, fingers_a=1, w_b=2.0, l_b=8.0, fingers_b=1),
                 id="unequal_pmos"),
    pytest.param("sg13g2", REFERENCE_SG13G2, id="reference_sg13g2"),
]
TABLES = [pytest.param("sky130", table, id=name) for name, table in COMMITTED.items()] + [
    pytest.param("sky130", SERIES, id="series"),
    pytest.param("sky130", dict(NMOS, fingers_a=3, fingers_b=5), id="3_5"),
    pytest.param("sky130", dict(NMOS, fingers_a=5, fingers_b=3), id="5_3"),
    pytest.param("sky130", dict(NMOS, fingers_a=2, fingers_b=6), id="2_6"),
    pytest.param("sky130", dict(NMOS, fingers_a=4, fingers_b=12), id="4_12"),
    pytest.param("sky130", dict(NMOS, w=1.0, fingers_a=1, fingers_b=15), id="1_15_groups"),
] + UNEQUAL


@pytest.fixture(scope="module")
def kits():
    return {"sky130": load("sky130"), "sg13g2": load("sg13g2")}


@pytest.fixture(scope="module")
def kit(kits):
    return kits["sky130"]


def _centroid_offsets(cell):
    """DB's centroid less DA's, in half nm, x and y; zero is exact."""
    sums = {}
    for net, x, y in cell.fingers:
        total = sums.setdefault(net, [0, 0, 0])
        total[0] += round(2000 * x)
        total[1] += round(2000 * y)
        total[2] += 1
    (ax, ay, a), (bx, by, b) = sums["DA"], sums["DB"]
    return (bx * a - ax * b) / (a * b), (by * a - ay * b) / (a * b)


def _rows(kit, table, cell):
    """Diffusion boxes of each row in nm, left to right, cut at the tap columns."""
    device = kit.device(table["device"])
    islands = [rect for rect in cell.drawing.rects if rect.layer == device.diff_layer]
    taps = [rect for rect in cell.drawing.rects if rect.layer == device.tap_layer]
    centre = (min(rect.y0 for rect in islands) + max(rect.y1 for rect in islands)) / 2
    rows = []
    for upper in (False, True):
        row = sorted((rect for rect in islands if (rect.y0 + rect.y1 > 2 * centre) == upper),
                     key=lambda rect: rect.x0)
        bottom = min(rect.y0 for rect in row)
        row_taps = sorted((tap for tap in taps if tap.y0 == bottom), key=lambda tap: tap.x0)
        groups = [[rect for rect in row if left.x1 < rect.x0 and rect.x1 < right.x0]
                  for left, right in zip(row_taps, row_taps[1:])]
        assert sum(len(group) for group in groups) == len(row)
        rows.append((groups, row_taps))
    return rows


@pytest.mark.parametrize("kit_name,table", TABLES)
def test_both_centroids_coincide(kits, kit_name, table):
    cell = pair.from_table(kits[kit_name], "centroid", table)
    assert _centroid_offsets(cell) == (0, 0)
    counts = {net: sum(1 for name, _, _ in cell.fingers if name == net) for net in ("DA", "DB")}
    split = 2 if table["fingers_a"] % 2 or table["fingers_b"] % 2 else 1
    assert counts == {"DA": split * table["fingers_a"], "DB": split * table["fingers_b"]}


def test_stacked_placement_is_caught(kit, monkeypatch):
    def stacked(a, b):
        row = ["A"] * (a // 2) + ["B"] * (b // 2)
        return [row, list(row)]

    monkeypatch.setattr(pair, "placement", stacked)
    for table in (COMMITTED["comparator_pair"], dict(NMOS, fingers_a=4, fingers_b=4)):
        x, y = _centroid_offsets(pair.from_table(kit, "stacked", table))
        assert x != 0 and y == 0


@pytest.mark.parametrize("kit_name,table", TABLES)
def test_dummies_sit_at_the_active_pitch(kits, kit_name, table):
    kit = kits[kit_name]
    cell = pair.from_table(kit, "pitch", table)
    active = {(round(2000 * x), round(2000 * y)) for _, x, y in cell.fingers}
    rows = _rows(kit, table, cell)
    assert len(rows) == 2
    pitches = set()
    for upper, (groups, taps) in enumerate(rows):
        for group in groups:
            is_active = [(rect.x0 + rect.x1, rect.y0 + rect.y1) in active for rect in group]
            assert is_active == [False] + [True] * (len(group) - 2) + [False]
            for dummy, beside in ((group[0], group[1]), (group[-1], group[-2])):
                assert (dummy.width, dummy.height) == (beside.width, beside.height)
            # the lower row is aligned left and the upper row right
            edges = [rect.x1 if upper else rect.x0 for rect in group]
            pitches |= {right - left for left, right in zip(edges, edges[1:])}
        row = [rect for group in groups for rect in group]
        assert len({rect.y1 if upper else rect.y0 for rect in row}) == 1
    assert len(pitches) == 1

    # both rows cut alike, every diffusion within the latch-up distance of a tap
    assert [len(group) for group in rows[0][0]] == [len(group) for group in rows[1][0]]
    reach = round(1000 * kit.rule("latchup_tap_distance"))
    for groups, taps in rows:
        for rect in (rect for group in groups for rect in group):
            nearest = min(max(tap.x0 - rect.x1, rect.x0 - tap.x1, 0) for tap in taps)
            assert nearest + rect.width / 2 <= reach


@pytest.mark.parametrize("a,b,rows", [
    (4, 4, ["ABBA", "BAAB"]),
    (2, 2, ["AB", "BA"]),
    (2, 6, ["BABB", "BBAB"]),
    (6, 2, ["AABA", "ABAA"]),
    (2, 14, ["BBBABBBB", "BBBBABBB"]),
    (6, 6, ["ABABBA", "BABAAB"]),
    (2, 4, ["BAB", "BAB"]),
])
def test_placement(a, b, rows):
    assert ["".join(row) for row in pair.placement(a, b)] == rows


@pytest.mark.parametrize("count,most,sizes", [
    (8, 6, [4, 4]), (9, 4, [3, 3, 3]), (7, 3, [2, 3, 2]), (10, 4, [3, 4, 3]), (5, 5, [5]),
])
def test_group_sizes(count, most, sizes):
    assert pair.group_sizes(count, most) == sizes


def test_group_sizes_refuse_empty_groups():
    with pytest.raises(LayoutError, match="3 slots do not split into groups of at most 0"):
        pair.group_sizes(3, 0)


def test_ports_and_body(kit):
    comparator = pair.from_table(kit, "comparator", COMMITTED["comparator_pair"])
    assert comparator.ports == ["DA", "DB", "GA", "GB", "S"]
    assert {inst.nets[3] for inst in comparator.instances} == {"S"}
    well = pair.from_table(kit, "well", dict(COMMITTED["comparator_pair"], body="W"))
    assert well.ports == ["DA", "DB", "GA", "GB", "S", "W"]
    assert {inst.nets[3] for inst in well.instances} == {"W"}
    reference = pair.from_table(kit, "reference", COMMITTED["reference_pair"])
    assert reference.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    dummies = [inst for inst in reference.instances if inst.nets[1] == "VSS"]
    assert [inst.nets for inst in dummies] == [("VSS",) * 4]
    assert dummies[0].params["nf"] == 8


def test_outline_holds_every_shape(kit):
    cell = pair.from_table(kit, "outline", SERIES)
    x0, y0, x1, y1 = pair.outline(cell)
    for rect in cell.drawing.rects:
        assert x0 <= rect.x0 / 1000 and rect.x1 / 1000 <= x1
        assert y0 <= rect.y0 / 1000 and rect.y1 / 1000 <= y1


@pytest.mark.parametrize("change,message", [
    ({"device": "nmos_fast"}, "outline: kit sky130 has no device 'nmos_fast'"),
    ({"device": "poly_res_mid"}, "poly_res_mid is a res device, not a transistor"),
    ({"fingers_a": 0}, "fingers_a must be a whole number of at least 1, not 0"),
    ({"fingers_b": True}, "fingers_b must be a whole number of at least 1, not True"),
    ({"fingers_b": 2.0}, "fingers_b must be a whole number of at least 1, not 2.0"),
    ({"body": "S"}, "an nMOS pair's body is the substrate"),
    ({"body": "GA"}, "body 'GA' must be a net name other than"),
    ({"body": ""}, "body '' must be a net name other than"),
    ({"w": 0.83}, "drawn as two of 0.415 um, under the sky130_fd_pr__nfet_01v8 minimum"),
    ({"w": 1.005}, "0.5025 um is off the 5 nm grid"),
    ({"l": 0.1}, "l = 0.1 um is outside its model range"),
    ({"w": 30.0}, "fingers of 15 um leave no diffusion within 14 um of a tap"),
    ({"extra": 1}, "unknown keys extra"),
    ({"w_b": 0.1}, r"w_b = 0.1 um is outside its model range 0.42 to 100.0 um"),
    ({"w_b": 101.0}, r"w_b = 101.0 um is outside its model range 0.42 to 100.0 um"),
    ({"l_b": 0.1}, r"l_b = 0.1 um is outside its model range 0.15 to 20.0 um"),
    ({"w_b": "2"}, "w_b = '2' is not a length"),
    ({"w_b": True}, "w_b = True is not a length"),
    ({"l_b": 0}, "l_b = 0 is not a length"),
    ({"l_b": -2.0}, "l_b = -2.0 is not a length"),
    ({"w_b": 1.0025}, "w_b = 1.0025 um is off the 5 nm grid"),
    ({"l_b": 40.01}, "l_b = 40.01 um does not split into 3 gates on the grid"),
    ({"w_b": 0.6}, "each finger of w_b = 0.6 um is drawn as two of 0.3 um, under the "
                   "sky130_fd_pr__nfet_01v8 minimum of 0.42 um, and its one gate cannot be halved"),
    ({"w_b": 0.6, "l_b": 60.0}, "each finger of w_b = 0.6 um is drawn as two of 0.3 um, "
                                "under .*, and its 3 series gates cannot be halved"),
])
def test_bad_tables_fail(kit, change, message):
    table = dict(NMOS, fingers_a=1, fingers_b=3) | change
    with pytest.raises(LayoutError, match=message):
        pair.from_table(kit, "outline", table)


def test_uncontactable_width_fails(kits):
    table = dict(REFERENCE_SG13G2, w_b=0.2)
    with pytest.raises(LayoutError, match="w_b = 0.2 um is under the 0.3 um that a diffusion "
                                          "contact needs"):
        pair.from_table(kits["sg13g2"], "narrow", table)


def test_absent_size_of_b_is_the_size_of_a(kit):
    table = dict(NMOS, fingers_a=1, fingers_b=3)
    same = pair.from_table(kit, "same", table)
    given = pair.from_table(kit, "same", dict(table, w_b=table["w"], l_b=table["l"]))
    assert given.subckt() == same.subckt()
    assert given.drawing.tcl() == same.drawing.tcl()


def test_reference_pair_on_sg13g2(kits):
    cell = pair.from_table(kits["sg13g2"], "reference", REFERENCE_SG13G2)
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "VSS"]
    # M1 as two islands of one 10 um gate in series, M2 of two gates; one middle net each
    devices = {(inst.nets[:3], inst.params["w"], inst.params["l"], inst.params["nf"])
               for inst in cell.instances if inst.nets[1] != "VSS"}
    assert devices == {
        (("reference_midA", "GA", "S"), 1.0, 10.0, 2),
        (("DA", "GA", "reference_midA"), 1.0, 10.0, 2),
        (("reference_n2_0", "GB", "S"), 0.3, 10.0, 1),
        (("reference_midB", "GB", "reference_n2_0"), 0.3, 10.0, 1),
        (("reference_n7_0", "GB", "reference_midB"), 0.3, 10.0, 1),
        (("DB", "GB", "reference_n7_0"), 0.3, 10.0, 1),
    }


def test_missing_count_fails(kit):
    with pytest.raises(LayoutError, match="missing keys fingers_b"):
        pair.from_table(kit, "missing", dict(NMOS, fingers_a=1))


@pytest.mark.parametrize("kit_name,name,table", [
    *(("sky130", name, table) for name, table in COMMITTED.items()),
    ("sky130", "well_port", dict(COMMITTED["comparator_pair"], body="W")),
    *((param.values[0], param.id, param.values[1]) for param in UNEQUAL)])
def test_pairs_are_drc_clean(kits, kit_name, name, table, tmp_path):
    kit = kits[kit_name]
    cell = pair.from_table(kit, name, table)
    magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, name, tmp_path) == []
