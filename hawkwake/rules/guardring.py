"""Guard-ring rule: every marked device lies inside a closed, contacted ring on its net.

    python -m hawkwake.rules.guardring GDS CELL [--unringed] [--kit sky130]
    python -m hawkwake.rules.guardring --table design/sky130/sizes.toml --layout build/sky130/layout

A primitive marks each ringed device with a label on its body (see
hawkwake.primitives.guardring): text on the n-well label layer asks for an
n+ ring in n-well, text on the substrate label layer for a p+ ring, and the
text names the ring's net.  The ring must be a tap polygon with a hole
around the device, with contacts along every inner edge no farther apart
than one contact pitch, metal 1 over the whole ring, and that metal joined
to the ring's contacts and labelled with the marker's net and no other.

Exit status: 0 clean, 1 on any violation, 2 when the input cannot be read.
"""

import argparse
import importlib
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from hawkwake.kit import KITS, load

KIND_NAMES = {"ntap": "n+ ring in n-well", "ptap": "p+ ring"}


class InputError(Exception):
    pass


@dataclass
class Violation:
    x: float
    y: float
    message: str


@dataclass
class Gap:
    size: float        # um
    x: float
    y: float


@dataclass
class Ring:
    polygon: object
    opening: object
    kind: str
    area: int
    problems: list = field(default_factory=list)
    gap: Gap | None = None
    nets: tuple = ()
    reported: bool = False


@dataclass
class Report:
    cell: str
    markers: int = 0
    rings: int = 0
    violations: list = field(default_factory=list)
    gap: Gap | None = None

    def lines(self):
        found = [f"{self.cell} ({v.x:.3f}, {v.y:.3f}): {v.message}" for v in self.violations]
        worst = ""
        if self.gap is not None:
            worst = (f", largest contact gap {self.gap.size:.3f} um at "
                     f"({self.gap.x:.3f}, {self.gap.y:.3f})")
        if self.violations:
            count = len(self.violations)
            found.append(f"{self.cell}: {count} guard-ring violation{'s' * (count != 1)}{worst}")
        elif self.markers:
            found.append(f"{self.cell}: {self.markers} marked devices inside {self.rings} "
                         f"guard rings{worst}, clean")
        else:
            found.append(f"{self.cell}: no marked device")
        return found


def read(path, name):
    """The layout and its cell; an unreadable file or a missing cell is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file at {path}")
    with open(path, "rb") as handle:
        head = handle.read(4)
    # every GDSII stream opens with a HEADER record, 6 bytes long, type 0x0002
    if head != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(name):
        cells = sorted(cell.name for cell in layout.each_cell())
        raise InputError(f"no cell {name} in {path}; it holds {', '.join(cells) or 'no cell'}")
    return layout, layout.cell(name)


class Shapes:
    """Flattened, merged layers of one cell, by the kit's GDS layer names."""

    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.dbu = layout.dbu

    def _index(self, key):
        number, datatype = self.layers[key]
        return self.layout.find_layer(number, datatype)

    def region(self, key):
        index = self._index(key)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, key):
        index = self._index(key)
        if index is None:
            return []
        return [(text.string, text.x, text.y)
                for text in db.Texts(self.cell.begin_shapes_rec(index)).each()]

    def um(self, value):
        return value * self.dbu


def _probe(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


def _rings(shapes):
    """Every opening of every tap polygon, as a ring of its own."""
    nwell = shapes.region("nwell")
    rings = []
    for polygon in shapes.region("tap").each():
        if polygon.holes() == 0:
            continue
        body = db.Region(polygon)
        if (body - nwell).is_empty():
            kind = "ntap"
        elif (body & nwell).is_empty():
            kind = "ptap"
        else:
            continue
        for index in range(polygon.holes()):
            opening = db.Polygon(list(polygon.each_point_hole(index)))
            rings.append(Ring(polygon, opening, kind, opening.area()))
    return rings


def _edges(polygon, opening):
    """Each inner edge of a ring as (start, unit direction, length, unit normal into the ring)."""
    points = list(opening.each_point_hull())
    edges = []
    for a, b in zip(points, points[1:] + points[:1]):
        dx, dy = b.x - a.x, b.y - a.y
        length = math.hypot(dx, dy)
        if length == 0:
            continue
        ux, uy = dx / length, dy / length
        mid_x, mid_y = (a.x + b.x) / 2, (a.y + b.y) / 2
        for nx, ny in ((-uy, ux), (uy, -ux)):
            if polygon.inside(db.Point(round(mid_x + 2 * nx), round(mid_y + 2 * ny))):
                edges.append(((a.x, a.y), (ux, uy), length, (nx, ny)))
                break
    return edges


def _segment_distance(point, edge):
    (ax, ay), (ux, uy), length, _ = edge
    t = min(max((point[0] - ax) * ux + (point[1] - ay) * uy, 0.0), length)
    return math.hypot(point[0] - ax - t * ux, point[1] - ay - t * uy)


def contact_gap(ring, contacts):
    """The longest stretch of any inner edge with no contact beside it, in dbu, and its middle."""
    edges = _edges(ring.polygon, ring.opening)
    if not edges:
        return None
    spans = [[] for _ in edges]
    for box in (polygon.bbox() for polygon in contacts.each()):
        centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        index = min(range(len(edges)), key=lambda i: _segment_distance(centre, edges[i]))
        (ax, ay), (ux, uy), length, (nx, ny) = edges[index]
        if (centre[0] - ax) * nx + (centre[1] - ay) * ny <= 0:
            continue
        along = [(x - ax) * ux + (y - ay) * uy
                 for x in (box.left, box.right) for y in (box.bottom, box.top)]
        start, stop = max(min(along), 0.0), min(max(along), length)
        if stop > start:
            spans[index].append((start, stop))
    worst = None
    for edge, found in zip(edges, spans):
        (ax, ay), (ux, uy), length, _ = edge
        reached = 0.0
        for start, stop in sorted(found) + [(length, length)]:
            if worst is None or start - reached > worst[0]:
                middle = (reached + start) / 2
                worst = (start - reached, ax + middle * ux, ay + middle * uy)
            reached = max(reached, stop)
    return worst


def _inspect(shapes, ring, kit, m1, licon, li, mcon, labels):
    """Ring-level problems: contact gap, bare metal, unjoined metal, net labels."""
    body = db.Region(ring.polygon)
    contacts = licon.inside(body)
    gap = contact_gap(ring, contacts)
    pitch = kit.rule("contact") + kit.rule("contact_space")
    if gap is not None:
        ring.gap = Gap(shapes.um(gap[0]), shapes.um(gap[1]), shapes.um(gap[2]))
        if ring.gap.size > pitch + 1e-9:
            ring.problems.append(Violation(ring.gap.x, ring.gap.y,
                                           f"{ring.gap.size:.3f} um of the ring without a contact, "
                                           f"over the {pitch:.3f} um contact pitch"))
    bare = body - m1
    if not bare.is_empty():
        box = bare.bbox()
        ring.problems.append(Violation(shapes.um(box.center().x), shapes.um(box.center().y),
                                       "metal 1 does not cover the ring"))
    joined = m1.interacting(mcon.interacting(li.interacting(contacts)))
    if joined.is_empty():
        box = ring.polygon.bbox()
        ring.problems.append(Violation(shapes.um(box.left), shapes.um(box.bottom),
                                       "no metal 1 joined to the ring's contacts"))
    names = set()
    for polygon in joined.each():
        names |= {name for name, x, y in labels if polygon.inside(db.Point(x, y))}
    ring.nets = tuple(sorted(names))


def check(path, name, kit_name="sky130", unringed=False):
    if kit_name not in KITS:
        raise InputError(f"unknown kit {kit_name!r}, expected one of {', '.join(KITS)}")
    kit = load(kit_name)
    layers = getattr(importlib.import_module(f"hawkwake.kit.{kit_name}"), "GDS_LAYERS", None)
    if layers is None:
        raise InputError(f"kit {kit_name} has no GDS layer table for the guard-ring rule")
    layout, cell = read(path, name)
    shapes = Shapes(layout, cell, layers)
    report = Report(name)

    markers = ([("ntap",) + text for text in shapes.texts("nwell_label")]
               + [("ptap",) + text for text in shapes.texts("pwell_label")])
    report.markers = len(markers)
    if not markers:
        if not unringed:
            box = cell.bbox()
            report.violations.append(Violation(
                shapes.um(box.left), shapes.um(box.bottom),
                "no marked device, but the cell is listed as ringed"))
        return report
    if unringed:
        _, _, x, y = markers[0]
        report.violations.append(Violation(
            shapes.um(x), shapes.um(y),
            f"{len(markers)} marked devices in a cell listed as unringed"))

    rings = _rings(shapes)
    diff, poly = shapes.region("diff"), shapes.region("poly")

    # a kit may draw its resistor bodies on a layer of their own, not on poly
    if "res_body" in shapes.layers:
        poly = poly + shapes.region("res_body")
    m1, licon = shapes.region("m1"), shapes.region("contact")
    li, mcon = shapes.region("li"), shapes.region("mcon")
    labels = shapes.texts("m1_label") + shapes.texts("m1_pin")
    inspected, used = set(), set()

    for kind, net, x, y in sorted(markers, key=lambda m: (m[3], m[2], m[1])):
        at_x, at_y = shapes.um(x), shapes.um(y)
        probe = _probe(x, y)
        device = diff.interacting(probe)
        if device.is_empty():
            device = poly.interacting(probe)
        if device.is_empty():
            report.violations.append(Violation(at_x, at_y, f"marker {net} lies on no device"))
            continue
        around = [ring for ring in rings if ring.kind == kind
                  and (device - db.Region(ring.opening)).is_empty()]
        if not around:
            crossed = any(ring.kind == kind and (probe - db.Region(ring.opening)).is_empty()
                          for ring in rings)
            where = "crosses its ring" if crossed else f"lies in no closed {KIND_NAMES[kind]}"
            report.violations.append(Violation(at_x, at_y, f"device marked for {net} {where}"))
            continue
        for ring in around:
            if id(ring) not in inspected:
                _inspect(shapes, ring, kit, m1, licon, li, mcon, labels)
                inspected.add(id(ring))
        good = [ring for ring in around if not ring.problems and ring.nets == (net,)]
        if good:
            used.add(id(min(good, key=lambda ring: ring.area)))
            continue
        ring = min(around, key=lambda ring: ring.area)
        used.add(id(ring))
        if not ring.reported:
            ring.reported = True
            report.violations.extend(ring.problems)
            if ring.nets != (net,):
                box = ring.polygon.bbox()
                on = " and ".join(ring.nets) if ring.nets else "no net label"
                report.violations.append(Violation(
                    shapes.um(box.left), shapes.um(box.bottom),
                    f"the ring's metal 1 carries {on}, its devices are marked for {net}"))

    report.rings = len(used)
    gaps = [ring.gap for ring in rings if id(ring) in used and ring.gap is not None]
    if gaps:
        report.gap = max(gaps, key=lambda gap: gap.size)
    return report


def read_build(table_path, layout_folder):
    """The cell tables of a sizes file and the GDS of each in a build: (cells, paths).

    A missing or garbled table, a cell not built, and a GDS with no table fail.
    """
    try:
        with open(table_path, "rb") as handle:
            cells = tomllib.load(handle).get("cell")
    except FileNotFoundError:
        raise InputError(f"no cell table at {table_path}") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{table_path}: {error}") from None
    if not isinstance(cells, dict) or not cells:
        raise InputError(f"{table_path}: no [cell.NAME] tables")
    found = {path.stem: path for path in Path(layout_folder).glob("*.gds")}
    if not found:
        raise InputError(f"no GDS files in {layout_folder}")
    missing = sorted(set(cells) - set(found))
    if missing:
        raise InputError(f"not built in {layout_folder}: {', '.join(missing)}")
    stray = sorted(set(found) - set(cells))
    if stray:
        raise InputError(f"GDS files with no table in {table_path}: {', '.join(stray)}")
    return cells, found


def check_build(table_path, layout_folder, kit_name="sky130"):
    """Every GDS of a build: ringed when its cell's table asks for a ring."""
    cells, found = read_build(table_path, layout_folder)
    return [check(found[name], name, kit_name, unringed=not cells[name].get("ring", False))
            for name in sorted(found)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.rules.guardring")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--unringed", action="store_true",
                        help="the cell has no ring, so no device may be marked")
    parser.add_argument("--table", help="cell table; with --layout, check every cell of a build")
    parser.add_argument("--layout", help="folder of a build's GDS files")
    args = parser.parse_args(argv)
    build_mode = args.table is not None or args.layout is not None
    if build_mode == (args.gds is not None) or (build_mode and not (args.table and args.layout)) \
            or (not build_mode and args.cell is None):
        parser.error("give GDS and CELL, or --table and --layout")
    try:
        if build_mode:
            reports = check_build(args.table, args.layout, args.kit)
        else:
            reports = [check(args.gds, args.cell, args.kit, args.unringed)]
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for report in reports:
        print("\n".join(report.lines()))
    return 1 if any(report.violations for report in reports) else 0


if __name__ == "__main__":
    sys.exit(main())
