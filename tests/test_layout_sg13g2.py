import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from hawkwake import build, magicrun
from hawkwake.kit import load
from hawkwake.kit.sg13g2 import GDS_LAYERS
from hawkwake.rules import guardring as rule

ROOT = Path(__file__).resolve().parent.parent
MOS = ("mirror", "pair", "devicerow")

THICK_OXIDE = (44, 0)

# an nMOS pair takes a p+ ring, whose markers Magic writes itself
NMOS_PAIR = {"primitive": "pair", "device": "nmos", "w": 2.0, "l": 0.5,
             "fingers_a": 2, "fingers_b": 2, "ring": True}


def _tables():
    with open(ROOT / "design" / "sg13g2" / "sizes.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    tables = {name: table for name, table in cells.items()
              if table["primitive"] in MOS or name == "timing_res"}
    tables["nmos_pair"] = NMOS_PAIR
    return tables


@pytest.fixture(scope="module")
def kit():
    return load("sg13g2")


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    found = {}
    for cell in build.cells(kit, _tables()):
        found[cell.name] = (cell, magicrun.write(kit, cell, folder))
    return found


def _layout(built, name):
    layout = db.Layout()
    layout.read(str(built[name][1]))
    return layout


def _region(layout, name, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).shapes(index)).merged()


def _texts(layout, name, key):
    index = layout.find_layer(*key)
    if index is None:
        return []
    return [shape for shape in layout.cell(name).shapes(index).each() if shape.is_text()]


def _check(layout, name, tmp_path, **options):
    path = tmp_path / f"{name}_damaged.gds"
    layout.write(str(path))
    return rule.check(path, name, "sg13g2", **options)


def test_the_committed_sizes_hold_the_mos_cells():
    assert {"bias_mirror", "comparator_pair", "reset_switch"} <= set(_tables())


@pytest.mark.parametrize("name", ["bias_mirror", "comparator_pair", "nmos_pair", "timing_res"])
def test_ringed_cells_pass_the_rule(built, name):
    report = rule.check(built[name][1], name, "sg13g2")
    assert report.violations == [] and report.rings == 1
    assert report.markers == len(built[name][0].drawing.markers)


@pytest.mark.parametrize("name", ["bias_mirror", "comparator_pair", "reset_switch", "nmos_pair"])
def test_cells_are_clean_in_magics_rules(kit, built, name):
    assert magicrun.drc(kit, name, built[name][1].parent) == []


def test_unringed_switch_has_no_marker(built):
    report = rule.check(built["reset_switch"][1], "reset_switch", "sg13g2", unringed=True)
    assert report.violations == [] and report.markers == 0


@pytest.mark.parametrize("name,kind", [("comparator_pair", "n+ ring in n-well"),
                                       ("nmos_pair", "p+ ring"), ("timing_res", "p+ ring")])
def test_ring_deleted_fails(built, tmp_path, name, kind):
    layout = _layout(built, name)
    shapes = layout.cell(name).shapes(layout.find_layer(*GDS_LAYERS["tap"]))
    kept = db.Region([polygon for polygon in db.Region(shapes).merged().each()
                      if not polygon.holes()])
    shapes.clear()
    shapes.insert(kept)
    report = _check(layout, name, tmp_path)
    assert report.violations
    assert all(f"lies in no closed {kind}" in v.message for v in report.violations)


def test_ring_contacts_of_one_side_removed_fail(built, tmp_path):
    name = "comparator_pair"
    layout = _layout(built, name)
    ring = next(polygon for polygon in _region(layout, name, GDS_LAYERS["tap"]).each()
                if polygon.holes())
    outer = ring.bbox()
    inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
    side = db.Region(db.Box(outer.left, inner.bottom, inner.left, inner.top))
    shapes = layout.cell(name).shapes(layout.find_layer(*GDS_LAYERS["contact"]))
    kept = db.Region(shapes) - side
    shapes.clear()
    shapes.insert(kept)
    report = _check(layout, name, tmp_path)
    assert any("without a contact" in v.message for v in report.violations)
    assert report.gap.size > inner.height() * layout.dbu - 0.5


def test_n_well_markers_come_from_the_build(built, tmp_path, kit):
    # Magic drops n-well labels from the GDS, so without the build's texts
    # the ringed pMOS cell would show no marker at all
    name = "comparator_pair"
    layout = _layout(built, name)
    markers = _texts(layout, name, kit.gds_texts["nwell"])
    gates = [r for r in built[name][0].drawing.rects if r.layer == "pmos_gate"]
    assert len(markers) == len({(r.x0 + r.x1, r.y0 + r.y1) for r in gates}) > 0
    layout.cell(name).shapes(layout.find_layer(*kit.gds_texts["nwell"])).clear()
    report = _check(layout, name, tmp_path)
    assert [v.message for v in report.violations] == \
        ["no marked device, but the cell is listed as ringed"]


def test_thick_oxide_covers_only_the_switch(built):
    def gates(layout, name):
        return _region(layout, name, (1, 0)) & _region(layout, name, (5, 0))

    switch = _layout(built, "reset_switch")
    thick = _region(switch, "reset_switch", THICK_OXIDE)
    assert not gates(switch, "reset_switch").is_empty()
    assert (gates(switch, "reset_switch") - thick).is_empty()
    # TGO.c: 0.34 um of ThickGateOx beyond every gate
    grown = gates(switch, "reset_switch").sized(round(0.34 / switch.dbu))
    assert (grown - thick).is_empty()
    for name in ("bias_mirror", "comparator_pair"):
        assert _region(_layout(built, name), name, THICK_OXIDE).is_empty()


@pytest.mark.parametrize("name", ["bias_mirror", "comparator_pair", "reset_switch"])
def test_ports_are_metal2_pins(built, name):
    layout = _layout(built, name)
    pins = _region(layout, name, GDS_LAYERS["m1_pin"])
    metal2 = _region(layout, name, GDS_LAYERS["m1"])
    labels = _texts(layout, name, GDS_LAYERS["m1_label"])
    assert sorted(shape.text_string for shape in labels) == sorted(built[name][0].ports)
    for shape in labels:
        at = shape.text_pos
        probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
        assert not pins.interacting(probe).is_empty(), shape.text_string
        assert not metal2.interacting(probe).is_empty(), shape.text_string


def test_added_texts_need_the_cell_and_a_gds(built, tmp_path):
    path = tmp_path / "copy.gds"
    path.write_bytes(built["comparator_pair"][1].read_bytes())
    with pytest.raises(magicrun.MagicError, match="no cell other"):
        magicrun.add_texts(path, "other", [("VDD", (31, 1), 0.0, 0.0)])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    with pytest.raises(magicrun.MagicError, match="cannot read"):
        magicrun.add_texts(garbled, "comparator_pair", [("VDD", (31, 1), 0.0, 0.0)])
    with pytest.raises(magicrun.MagicError, match="cannot read"):
        magicrun.add_texts(tmp_path / "absent.gds", "comparator_pair", [])
