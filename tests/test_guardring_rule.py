import importlib
import subprocess
import sys

import klayout.db as db
import pytest

from hawkwake import magicrun
from hawkwake.kit import load
from hawkwake.kit.sky130 import GDS_LAYERS
from hawkwake.primitives import resarray
from hawkwake.rules import guardring as rule

NAME = "ringed_res"
TABLE = {"primitive": "resarray", "device": "poly_res_high", "strips": 3, "l": 5.0, "ring": True}
RING_LAYERS = ("tap", "contact", "li", "mcon", "m1")


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def built(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ringed")
    return magicrun.write(kit, resarray.from_table(kit, NAME, TABLE), folder)


@pytest.fixture
def layout(built):
    result = db.Layout()
    result.read(str(built))
    return result


def _index(layout, key):
    return layout.layer(*GDS_LAYERS[key])


def _region(layout, key, cell=NAME):
    return db.Region(layout.cell(cell).shapes(_index(layout, key))).merged()


def _ring(layout, cell=NAME):
    """Outer and inner box of the ring, in dbu."""
    tap = [p for p in _region(layout, "tap", cell).each() if p.holes()]
    assert len(tap) == 1
    return tap[0].bbox(), db.Polygon(list(tap[0].each_point_hole(0))).bbox()


def _cut(layout, keys, area, cell=NAME):
    """Remove the part of each layer that falls in area."""
    for key in keys:
        shapes = layout.cell(cell).shapes(_index(layout, key))
        kept = db.Region(shapes) - area
        shapes.clear()
        shapes.insert(kept)


def _contacts(layout, side, cell=NAME):
    """Contact cuts of one side of the ring, in order along it."""
    outer, inner = _ring(layout, cell)
    band = {"left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}[side]
    shapes = layout.cell(cell).shapes(_index(layout, "contact"))
    found = [shape for shape in shapes.each() if band.contains(shape.bbox().center())]
    return sorted(found, key=lambda shape: shape.bbox().bottom)


def _drop_contacts(layout, side, count, cell=NAME):
    found = _contacts(layout, side, cell)
    middle = len(found) // 2
    for shape in found[middle:middle + count]:
        layout.cell(cell).shapes(_index(layout, "contact")).erase(shape)


def _check(layout, tmp_path, cell=NAME, **options):
    path = tmp_path / "damaged.gds"
    layout.write(str(path))
    return rule.check(path, cell, **options)


def _messages(report):
    return " | ".join(v.message for v in report.violations)


def _run(*args):
    return subprocess.run([sys.executable, "-m", "hawkwake.rules.guardring", *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_intact_ring_passes(built, kit):
    result = _run(built, NAME)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("clean")
    report = rule.check(built, NAME)
    assert report.markers == 5 and report.rings == 1 and report.violations == []
    assert report.gap.size <= kit.rule("contact") + kit.rule("contact_space")


def test_deleted_ring_fails(layout, tmp_path):
    outer, inner = _ring(layout)
    band = db.Region(outer) - db.Region(inner)
    _cut(layout, RING_LAYERS, band)
    path = tmp_path / "deleted.gds"
    layout.write(str(path))
    result = _run(path, NAME)
    assert result.returncode == 1
    assert result.stdout.count("lies in no closed p+ ring") == 5
    assert "5 guard-ring violations" in result.stdout


@pytest.mark.parametrize("length", [0.005, 0.34])
def test_side_cut_fails(layout, tmp_path, length):
    outer, inner = _ring(layout)
    middle = (inner.bottom + inner.top) // 2
    gap = round(length / layout.dbu)
    _cut(layout, ("tap", "contact"), db.Region(db.Box(outer.left, middle, inner.left, middle + gap)))
    report = _check(layout, tmp_path)
    assert "lies in no closed p+ ring" in _messages(report)


def test_contacts_of_one_side_removed_fail(layout, tmp_path):
    for shape in _contacts(layout, "left"):
        layout.cell(NAME).shapes(_index(layout, "contact")).erase(shape)
    report = _check(layout, tmp_path)
    _, inner = _ring(layout)
    assert len(report.violations) == 1
    assert report.gap.size == pytest.approx(inner.height() * layout.dbu)
    assert "without a contact" in _messages(report)


@pytest.mark.parametrize("over,fails", [(0.0, False), (0.005, True)])
def test_contact_gap_just_past_the_pitch_fails(layout, tmp_path, kit, over, fails):
    gap = kit.rule("contact") + kit.rule("contact_space") + over
    found = _contacts(layout, "left")
    before, moved = found[len(found) // 2 - 1], found[len(found) // 2]
    box = moved.bbox()
    layout.cell(NAME).shapes(_index(layout, "contact")).erase(moved)
    bottom = before.bbox().top + round(gap / layout.dbu)
    layout.cell(NAME).shapes(_index(layout, "contact")).insert(
        db.Box(box.left, bottom, box.right, bottom + box.height()))
    report = _check(layout, tmp_path)
    assert report.gap.size == pytest.approx(gap)
    assert bool(report.violations) == fails


@pytest.mark.parametrize("change", ["renamed", "second"])
def test_ring_metal_on_another_net_fails(layout, tmp_path, change):
    labels = layout.cell(NAME).shapes(_index(layout, "m1_label"))
    outer, _ = _ring(layout)
    if change == "renamed":
        vss = [shape for shape in labels.each() if shape.text_string == "VSS"]
        assert len(vss) == 1
        labels.replace(vss[0], db.Text("A", vss[0].text_trans))
        expected = "carries A, its devices are marked for VSS"
    else:
        labels.insert(db.Text("B", db.Trans(outer.center().x, outer.bottom + 50)))
        expected = "carries B and VSS, its devices are marked for VSS"
    report = _check(layout, tmp_path)
    assert expected in _messages(report)


def test_bare_metal_and_unjoined_metal_fail(layout, tmp_path):
    outer, inner = _ring(layout)
    middle = (inner.bottom + inner.top) // 2
    _cut(layout, ("m1",), db.Region(db.Box(outer.left, middle, inner.left, middle + 500)))
    assert "metal 1 does not cover the ring" in _messages(_check(layout, tmp_path))
    _cut(layout, ("mcon",), db.Region(outer))
    assert "no metal 1 joined" in _messages(_check(layout, tmp_path))


def _device(layout, which):
    """The poly strip under the leftmost or rightmost marker, and that marker."""
    markers = list(layout.cell(NAME).shapes(_index(layout, "pwell_label")).each())
    marker = (min if which == "left" else max)(markers, key=lambda shape: shape.text_pos.x)
    point = db.Region(db.Box(marker.text_pos, marker.text_pos).enlarged(1, 1))
    strip = _region(layout, "poly").interacting(point)
    return strip.bbox(), marker


def _move(layout, box, marker, dx):
    """Move every shape within box, and the marker, by dx."""
    cell = layout.cell(NAME)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.bbox().inside(box) and not shape.is_text():
                shape.transform(db.Trans(dx, 0))
    marker.transform(db.Trans(dx, 0))


@pytest.mark.parametrize("where,message", [
    ("outside", "lies in no closed p+ ring"),
    ("crossing", "crosses its ring"),
    ("touching", None),
])
def test_marked_device_moved_outside_fails(layout, tmp_path, where, message):
    outer, inner = _ring(layout)
    box, marker = _device(layout, "left")
    dx = {"outside": outer.left - box.right - 1000,
          "crossing": inner.left - box.left - 5,
          "touching": inner.left - box.left}[where]
    _move(layout, box, marker, dx)
    report = _check(layout, tmp_path)
    if message is None:
        assert report.violations == []
    else:
        assert message in _messages(report)
        assert report.violations[0].x == pytest.approx((marker.text_pos.x) * layout.dbu)


def test_marker_on_no_device_fails(layout, tmp_path):
    _, inner = _ring(layout)
    labels = layout.cell(NAME).shapes(_index(layout, "pwell_label"))
    labels.insert(db.Text("VSS", db.Trans(inner.left + 20, inner.top - 20)))
    assert "marker VSS lies on no device" in _messages(_check(layout, tmp_path))


@pytest.mark.parametrize("left,right", [(2, 3), (3, 2)])
def test_two_gaps_in_one_ring_report_the_larger(layout, tmp_path, kit, left, right):
    _drop_contacts(layout, "left", left)
    _drop_contacts(layout, "right", right)
    report = _check(layout, tmp_path)
    space = kit.rule("contact_space")
    assert report.gap.size == pytest.approx(max(left, right) * (kit.rule("contact") + space) + space)
    outer, inner = _ring(layout)
    larger_x = (outer.left + inner.left) / 2 if left > right else (outer.right + inner.right) / 2
    assert report.gap.x == pytest.approx(larger_x * layout.dbu, abs=0.2)
    assert len(report.violations) == 1


@pytest.mark.parametrize("first,second", [(2, 3), (3, 2)])
def test_two_rings_report_the_larger_gap(layout, tmp_path, kit, first, second):
    copies = []
    for count in (first, second):
        copy = layout.cell(NAME).dup()
        _drop_contacts(layout, "left", count, copy.name)
        copies.append(copy)
    top = layout.create_cell("two_rings")
    outer, _ = _ring(layout)
    step = outer.width() + 5000
    for index, copy in enumerate(copies):
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(index * step, 0)))
    report = _check(layout, tmp_path, cell="two_rings")
    assert report.rings == 2 and len(report.violations) == 2
    space = kit.rule("contact_space")
    assert report.gap.size == pytest.approx(max(first, second) * (kit.rule("contact") + space) + space)
    larger = 0 if first > second else 1
    assert outer.left + larger * step < report.gap.x / layout.dbu < outer.right + larger * step
    assert f"largest contact gap {report.gap.size:.3f} um" in report.lines()[-1]


def test_unringed_option(built, tmp_path, kit):
    result = _run(built, NAME, "--unringed")
    assert result.returncode == 1
    assert "5 marked devices in a cell listed as unringed" in result.stdout
    bare = resarray.from_table(kit, "bare_res", dict(TABLE, ring=False))
    gds = magicrun.write(kit, bare, tmp_path)
    assert rule.check(gds, "bare_res", unringed=True).violations == []
    report = rule.check(gds, "bare_res")
    assert "no marked device, but the cell is listed as ringed" in _messages(report)


def test_build_table(built, tmp_path):
    table = tmp_path / "cells.toml"
    folder = built.parent
    table.write_text(f'[cell.{NAME}]\nprimitive = "resarray"\nring = true\n')
    result = _run("--table", table, "--layout", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    table.write_text(f'[cell.{NAME}]\nprimitive = "resarray"\n')
    result = _run("--table", table, "--layout", folder)
    assert result.returncode == 1 and "listed as unringed" in result.stdout
    table.write_text(f'[cell.{NAME}]\nring = true\n[cell.other]\nring = true\n')
    with pytest.raises(rule.InputError, match="not built in .*: other"):
        rule.check_build(table, folder)
    extra = tmp_path / "extra"
    extra.mkdir()
    for name in (NAME, "stray"):
        (extra / f"{name}.gds").write_bytes(built.read_bytes())
    table.write_text(f'[cell.{NAME}]\nring = true\n')
    with pytest.raises(rule.InputError, match="GDS files with no table .*: stray"):
        rule.check_build(table, extra)
    with pytest.raises(rule.InputError, match="no GDS files"):
        rule.check_build(table, tmp_path / "empty")
    table.write_text("[cell\n")
    with pytest.raises(rule.InputError, match="cells.toml"):
        rule.check_build(table, folder)


def test_bad_input_fails_with_a_clear_message(built, tmp_path):
    cases = [(tmp_path / "absent.gds", NAME, "no GDS file at"),
             (built, "no_such_cell", f"no cell no_such_cell in {built}; it holds {NAME}")]
    text = tmp_path / "text.gds"
    text.write_text("this is not a layout\n")
    cases.append((text, NAME, "is not a GDSII stream"))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(built.read_bytes()[:400])
    cases.append((cut, NAME, "cannot read"))
    for path, cell, message in cases:
        result = _run(path, cell)
        assert result.returncode == 2, (path, result.stdout)
        assert message in result.stderr, (path, result.stderr)
        assert result.stdout == ""
    result = _run(built)
    assert result.returncode == 2 and "give GDS and CELL" in result.stderr


# drawn rings, in um: a 2 um square opening in a 0.5 um wide ring, one device inside
SIDE, WIDTH = 2.0, 0.5
MIDDLE = -WIDTH / 2
DEVICE = (0.5, 0.5, 1.5, 1.5)


def _draw(layout, name, kit_name="sky130", kind="ptap", marker=None, net="VSS", label=True,
          nwell=None):
    """A ring of one kind around one device, the device marked for the ring's net.

    marker is the ring kind the device asks for, the ring's own unless given,
    and nwell a box of n-well in place of the one an n+ ring gets over all.
    """
    kit = load(kit_name)
    layers = importlib.import_module(f"hawkwake.kit.{kit_name}").GDS_LAYERS
    cell = layout.create_cell(name)

    def put(key, shape):
        cell.shapes(layout.layer(*layers[key])).insert(shape)

    ring = db.DPolygon(db.DBox(-WIDTH, -WIDTH, SIDE + WIDTH, SIDE + WIDTH))
    ring.insert_hole([db.DPoint(x, y) for x, y in ((0, 0), (0, SIDE), (SIDE, SIDE), (SIDE, 0))])
    for key in ("tap", "li", "m1"):
        put(key, ring)

    # contacts on the middle line of every side, one pitch apart
    size = kit.rule("contact")
    pitch = size + kit.rule("contact_space")
    along = 0.0
    while along + size <= SIDE:
        for across in (MIDDLE, SIDE - MIDDLE):
            put("contact", db.DBox(across - size / 2, along, across + size / 2, along + size))
            put("contact", db.DBox(along, across - size / 2, along + size, across + size / 2))
        along += pitch
    put("mcon", db.DBox(MIDDLE - size / 2, SIDE / 2 - size / 2,
                        MIDDLE + size / 2, SIDE / 2 + size / 2))
    if label:
        put("m1_label", db.DText(net, db.DTrans(MIDDLE, SIDE / 2)))

    put("diff", db.DBox(*DEVICE))
    label_layer = "nwell_label" if (marker or kind) == "ntap" else "pwell_label"
    put(label_layer, db.DText(net, db.DTrans(SIDE / 2, SIDE / 2)))
    if nwell is None and kind == "ntap":
        nwell = (-1.0, -1.0, SIDE + 1.0, SIDE + 1.0)
    if nwell is not None:
        put("nwell", db.DBox(*nwell))
    return cell


def _drawn(tmp_path, name="drawn", **options):
    layout = db.Layout()
    layout.dbu = 0.001
    _draw(layout, name, **options)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return rule.check(path, name, options.get("kit_name", "sky130"))


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("kind,net", [("ptap", "VSS"), ("ntap", "VDD")])
def test_drawn_ring_passes(tmp_path, kit_name, kind, net):
    report = _drawn(tmp_path, kit_name=kit_name, kind=kind, net=net)
    assert report.violations == [] and report.markers == 1 and report.rings == 1


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_nplus_marker_inside_a_pplus_ring_fails(tmp_path, kit_name):
    # a pMOS in its own n-well, ringed by a p+ ring whose metal carries the right net
    report = _drawn(tmp_path, kit_name=kit_name, kind="ptap", marker="ntap", net="VDD",
                    nwell=(0.2, 0.2, SIDE - 0.2, SIDE - 0.2))
    assert _messages(report) == "device marked for VDD lies in no closed n+ ring in n-well"


@pytest.mark.parametrize("marker,name", [("ntap", "n+ ring in n-well"), ("ptap", "p+ ring")])
def test_ring_across_the_nwell_edge_is_neither_kind(tmp_path, marker, name):
    # the n-well ends inside the opening, so the right side of the ring is on the substrate
    report = _drawn(tmp_path, kind="ntap", marker=marker, net="VDD",
                    nwell=(-1.0, -1.0, SIDE - 0.2, SIDE + 1.0))
    assert _messages(report) == f"device marked for VDD lies in no closed {name}"
    assert report.rings == 0


@pytest.mark.parametrize("where", ["none", "off the ring"])
def test_ring_metal_without_a_net_label_fails(tmp_path, where):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = _draw(layout, "unlabelled", label=False)
    if where == "off the ring":
        # the net's label sits on metal of its own, not joined to the ring
        cell.shapes(_index(layout, "m1")).insert(db.DBox(4.0, 0.0, 5.0, 1.0))
        cell.shapes(_index(layout, "m1_label")).insert(db.DText("VSS", db.DTrans(4.5, 0.5)))
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    report = rule.check(path, "unlabelled")
    assert _messages(report) == ("the ring's metal 1 carries no net label, "
                                 "its devices are marked for VSS")


def _build(folder, kit_name, cells):
    """One GDS per cell in folder, and a table that asks a ring of every cell."""
    folder.mkdir()
    for name, options in cells.items():
        layout = db.Layout()
        layout.dbu = 0.001
        _draw(layout, name, kit_name=kit_name, **options)
        layout.write(str(folder / f"{name}.gds"))
    table = folder.parent / "sizes.toml"
    table.write_text("".join(f"[cell.{name}]\nring = true\n" for name in cells))
    return _run("--kit", kit_name, "--table", table, "--layout", folder)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("bad", ["a_ring", "b_ring"])
def test_build_with_one_bad_cell_fails(tmp_path, kit_name, bad):
    clean = "b_ring" if bad == "a_ring" else "a_ring"
    result = _build(tmp_path / "layout", kit_name, {bad: {"label": False}, clean: {}})
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{bad}: 1 guard-ring violation" in result.stdout
    assert f"{clean}: 1 marked devices inside 1 guard rings" in result.stdout
    assert result.stderr == ""


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_build_of_clean_cells_passes(tmp_path, kit_name):
    result = _build(tmp_path / "layout", kit_name, {"a_ring": {}, "b_ring": {}})
    assert result.returncode == 0, result.stdout + result.stderr
    assert [line.endswith("clean") for line in result.stdout.splitlines()] == [True, True]
