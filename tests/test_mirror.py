import re
import tomllib
from pathlib import Path

import pytest

from hawkwake import extraction, magicrun
from hawkwake.kit import KITS, load
from hawkwake.primitives import mirror
from hawkwake.primitives.magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
UNIT = {"primitive": "mirror", "device": "pmos_low_vt", "w": 2.0, "l": 40.0}
ODD = dict(UNIT, inputs=3, outputs={"A": 1, "B": 3, "C": 5})
THREE_GROUPS = dict(UNIT, inputs=3, outputs={"A": 1, "B": 3, "C": 5, "D": 7})
EVEN = dict(UNIT, inputs=2, outputs={"A": 2, "B": 4, "C": 6})
LOAD = {"primitive": "mirror", "device": "nmos", "w": 0.6, "l": 10, "inputs": 1,
        "supply": "VSS", "outputs": {"OUT": 1}}


def _committed(kit_name):
    with open(ROOT / "design" / kit_name / "sizes.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    return {name: table for name, table in cells.items() if table["primitive"] == "mirror"}


def _bias_mirror():
    """The committed bias mirror without its ring, whose taps would read as tap columns.

    The ring is drawn around the finished row and moves nothing in it.
    """
    return dict(_committed("sky130")["bias_mirror"], ring=False)


TABLES = [pytest.param(_bias_mirror(), id="bias_mirror"), pytest.param(ODD, id="odd"),
          pytest.param(THREE_GROUPS, id="three_groups"), pytest.param(EVEN, id="even")]


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def sg13g2():
    return load("sg13g2")


def _centroids(cell):
    points = {}
    for net, x, y in cell.fingers:
        points.setdefault(net, []).append((x, y))
    return {net: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for net, found in points.items()}


def _groups(kit, table, cell):
    """Diffusion boxes in nm between neighbouring tap columns, left to right."""
    device = kit.device(table["device"])
    islands = sorted((rect for rect in cell.drawing.rects if rect.layer == device.diff_layer),
                     key=lambda rect: rect.x0)
    taps = sorted((rect for rect in cell.drawing.rects if rect.layer == device.tap_layer),
                  key=lambda rect: rect.x0)
    groups = [[rect for rect in islands if left.x1 < rect.x0 and rect.x1 < right.x0]
              for left, right in zip(taps, taps[1:])]
    assert sum(len(group) for group in groups) == len(islands)
    return groups, taps


def _unit_pitch(kit, table, cell):
    groups, _ = _groups(kit, table, cell)
    finger_pitch = groups[0][1].x0 - groups[0][0].x0
    units = table["inputs"] + sum(table["outputs"].values())
    return finger_pitch * len(cell.fingers) // units / 1000


@pytest.mark.parametrize("table", TABLES)
def test_units_split_in_two_when_a_count_is_odd(kit, table):
    cell = mirror.from_table(kit, "split", table)
    counts = dict(table["outputs"], IN=table["inputs"])
    split = 1 if all(units % 2 == 0 for units in counts.values()) else 2
    found = {}
    for net, _, _ in cell.fingers:
        found[net] = found.get(net, 0) + 1
    assert found == {net: units * split for net, units in counts.items()}
    groups, _ = _groups(kit, table, cell)
    widths = {rect.width for group in groups for rect in group}
    assert widths == {round(1000 * table["w"]) // split}


@pytest.mark.parametrize("table", TABLES)
def test_every_output_centroid_is_on_the_input(kit, table):
    cell = mirror.from_table(kit, "centroid", table)
    centroids = _centroids(cell)
    tolerance = _unit_pitch(kit, table, cell) / 2
    x_in, y_in = centroids["IN"]
    for name in table["outputs"]:
        x, y = centroids[name]
        assert abs(x - x_in) <= tolerance, (name, x - x_in)
        assert abs(y - y_in) <= tolerance, (name, y - y_in)


def test_output_order_does_not_move_centroids(kit):
    offsets = []
    for outputs in ({"A": 1, "B": 5}, {"B": 5, "A": 1}):
        cell = mirror.from_table(kit, "order", dict(UNIT, inputs=3, outputs=outputs))
        centroids = _centroids(cell)
        x_in, y_in = centroids.pop("IN")
        offsets.append({name: (x - x_in, y - y_in) for name, (x, y) in centroids.items()})
    assert set(offsets[0]) == set(offsets[1]) == {"A", "B"}
    for name in ("A", "B"):
        assert offsets[0][name] == pytest.approx(offsets[1][name], abs=1e-9)
        assert offsets[0][name] == pytest.approx((0.0, 0.0), abs=1e-9)


@pytest.mark.parametrize("table", TABLES)
def test_dummies_sit_at_the_active_pitch(kit, table):
    cell = mirror.from_table(kit, "pitch", table)
    groups, taps = _groups(kit, table, cell)
    active = {round(2000 * x) for _, x, _ in cell.fingers}
    gaps = set()
    for group in groups:
        is_active = [rect.x0 + rect.x1 in active for rect in group]
        assert is_active == [False] + [True] * (len(group) - 2) + [False]
        gaps |= {right.x0 - left.x1 for left, right in zip(group, group[1:])}
    assert gaps == {round(1000 * kit.rule("diff_space"))}

    # sizes even and mirrored, every diffusion within the latch-up distance of a tap
    sizes = [len(group) - 2 for group in groups]
    assert sizes == sizes[::-1] and all(size % 2 == 0 for size in sizes)
    reach = round(1000 * kit.rule("latchup_tap_distance"))
    for group in groups:
        for rect in group:
            nearest = min(max(tap.x0 - rect.x1, rect.x0 - tap.x1, 0) for tap in taps)
            assert nearest + rect.width / 2 <= reach


@pytest.mark.parametrize("fingers,most,sizes", [
    (36, 18, [18, 18]),
    (38, 18, [12, 14, 12]),
    (30, 16, [10, 10, 10]),     # two groups of 15 would be odd
    (32, 16, [16, 16]),
    (34, 16, [12, 10, 12]),
    (12, 18, [12]),
    (4, 2, [2, 2]),
])
def test_group_sizes(fingers, most, sizes):
    assert mirror.group_sizes(fingers, most) == sizes


def test_placement_pairs_every_name_about_the_centre():
    counts = [("IN", 3), ("A", 1), ("B", 3), ("C", 5)]
    order = mirror.placement(counts)
    assert order == order[::-1]
    assert {name: order.count(name) for name, _ in counts} == {"IN": 6, "A": 2, "B": 6, "C": 10}
    assert order[:4] == ["IN", "A", "B", "C"]
    assert mirror.placement([("IN", 2), ("A", 4)]) == ["IN", "A", "A", "A", "A", "IN"]


@pytest.mark.parametrize("w,message", [
    (2.005, "1.0025 um is off the 5 nm grid"),
    (0.83, "fingers of 0.415 um, under the sky130_fd_pr__pfet_01v8_lvt minimum of 0.42 um, "
           "so w must be at least 0.84 um"),
])
def test_halved_finger_width_is_checked(kit, w, message):
    with pytest.raises(LayoutError, match=message):
        mirror.from_table(kit, "halved", dict(ODD, w=w))
    # the same unit width is drawn whole when every count is even
    mirror.from_table(kit, "whole", dict(EVEN, w=w))


def test_finger_width_at_the_model_minimum_passes(kit):
    cell = mirror.from_table(kit, "narrow", dict(ODD, w=0.84))
    assert {inst.params["w"] / inst.params["nf"] for inst in cell.instances} == {0.42}


@pytest.mark.parametrize("table", [pytest.param(_bias_mirror(), id="bias_mirror"),
                                   pytest.param(ODD, id="odd")])
def test_mirror_is_drc_clean(kit, table, tmp_path):
    cell = mirror.from_table(kit, "mirror_drc", table)
    magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, cell.name, tmp_path) == []


@pytest.mark.parametrize("w,message", [
    (0.5, "comparator_load: a count is odd, so each unit of w = 0.5 um is drawn as 2 fingers "
          "of 0.25 um, under the 0.3 um that a diffusion contact needs, so w must be at least 0.6 um"),
    (0.59, "fingers of 0.295 um, under the 0.3 um that a diffusion contact needs"),
    (0.595, "0.2975 um is off the 5 nm grid"),
    ("0.6", "'0.6' is not a number"),
    (None, "missing keys w"),
])
def test_fingers_too_narrow_for_a_contact_are_refused(sg13g2, w, message):
    table = dict(LOAD, w=w) if w is not None else {key: value for key, value in LOAD.items()
                                                   if key != "w"}
    with pytest.raises(LayoutError, match=re.escape(message)):
        mirror.from_table(sg13g2, "comparator_load", table)


def test_whole_fingers_too_narrow_for_a_contact_are_refused(sg13g2):
    even = dict(LOAD, inputs=2, outputs={"OUT": 2})
    with pytest.raises(LayoutError, match=re.escape(
            "even: w = 0.295 um is under the 0.3 um that a diffusion contact needs")):
        mirror.from_table(sg13g2, "even", dict(even, w=0.295))
    cell = mirror.from_table(sg13g2, "even", dict(even, w=0.3))
    assert {inst.params["w"] / inst.params["nf"] for inst in cell.instances} == {0.3}


# least unit width with odd counts: the model minimum on SKY130, the contact on SG13G2
@pytest.mark.parametrize("kit_name,device,least", [
    ("sky130", "nmos", 0.84), ("sky130", "pmos_low_vt", 0.84),
    ("sg13g2", "nmos", 0.6), ("sg13g2", "pmos", 0.6),
])
def test_least_width_with_odd_counts(kit_name, device, least):
    kit = load(kit_name)
    table = dict(LOAD, device=device)
    cell = mirror.from_table(kit, "least", dict(table, w=least))
    assert {inst.params["w"] / inst.params["nf"] for inst in cell.instances} == {least / 2}
    with pytest.raises(LayoutError, match=f"so w must be at least {least:g} um"):
        mirror.from_table(kit, "least", dict(table, w=round(least - 0.01, 3)))


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_mirrors_build(kit_name):
    kit = load(kit_name)
    tables = _committed(kit_name)
    assert tables
    for name, table in tables.items():
        cell = mirror.from_table(kit, name, table)
        assert cell.instances, name
    if kit_name == "sg13g2":
        assert "comparator_load" in tables


def _extracted_devices(text, name):
    """Magic's SG13G2 netlist with lengths in um and areas in um2."""
    scale = {"u": 1.0, "p": 1.0, "f": 1e-3}

    def convert(found):
        return f"{found[1]}={float(found[2]) * scale[found[3]]:.9g}"

    text = re.sub(r"(\w+)=([-+]?[\d.]+(?:[eE][-+]?\d+)?)([upf])(?=\s|$)", convert, text)
    return extraction.parse(text.replace(" ng=", " nf="), name)


def test_least_width_is_clean_and_extracts_as_drawn(sg13g2, tmp_path):
    cell = mirror.from_table(sg13g2, "comparator_load", LOAD)
    magicrun.write(sg13g2, cell, tmp_path, labels=cell.probes)
    assert magicrun.drc(sg13g2, cell.name, tmp_path) == []
    extracted = _extracted_devices(magicrun.extract(sg13g2, cell.name, tmp_path), cell.name)
    own = [extraction.Device(inst.model, inst.nets, dict(inst.params)) for inst in cell.instances]
    assert {net for device in extracted for net in device.nets} == {"IN", "OUT", "VSS"}
    assert len(extracted) == sum(device.params["nf"] for device in own) == 6
    assert extraction.compare(own, extracted) == []
