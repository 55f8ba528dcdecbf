"""Two matched capacitors as one array of unit MIM capacitors.

Both capacitors are made of equal units on a single bottom plate, which is
their common terminal.  All units of a column belong to one capacitor, and the
columns run in ABBA order, repeated, so the order reads the same from either
end and both capacitors have their centroid at the centre of the array.  A
ring of dummy units with their top plates tied to the bottom plate surrounds
the active units.

Each top plate is contacted by one row of cuts along the edge that faces a
vertical track, on the metal above the top plate, in the gap beside its
column.  Columns in the left half of the array use the gap on their left and
those in the right half the gap on their right, so the centre gap stays empty
and no two tracks cross.  The tracks of the first capacitor end on a bus below
the array and those of the second on a bus above it.  A dummy's row of cuts
faces the outside of the array, where a via beside the body ties it down to
the bottom plate.  The device record names the plate metals and that via.
"""

import math
from dataclasses import dataclass

from hawkwake.kit import KitError
from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mosrow import snap

PLATES = ("CA", "CB")
COMMON = "VSS"
ORDER = ("CA", "CB", "CB", "CA")


@dataclass(frozen=True)
class CapArraySpec:
    name: str
    device: str            # kit device role of kind cap
    unit_w: float          # unit body along x, um
    unit_l: float          # unit body along y, um
    units: int             # units of each capacitor
    dummy_ring: bool = True


@dataclass(frozen=True)
class Unit:
    net: str
    column: int
    row: int
    dummy: bool


def arrangement(name, units, pitch_x, pitch_y, ring):
    """Active columns and rows of the squarest array; columns come in fours."""
    if isinstance(units, bool) or not isinstance(units, int):
        raise LayoutError(f"{name}: units = {units!r} is not a whole number")
    if units < 2 or units % 2:
        raise LayoutError(f"{name}: units = {units}, but each capacitor needs an even "
                          "number of units, at least 2, to share the centroid of ABBA columns")
    pairs = units // 2
    choices = []
    for groups in range(1, pairs + 1):
        if pairs % groups:
            continue
        columns, rows = 4 * groups, pairs // groups
        width = (columns + 2 * ring) * pitch_x
        height = (rows + 2 * ring) * pitch_y
        choices.append((abs(math.log(width / height)), columns, rows))
    _, columns, rows = min(choices)
    return columns, rows


def placement(columns, rows, ring):
    """Every unit of the array, dummies included, by column and row from the lower left."""
    units = []
    for column in range(columns + 2 * ring):
        for row in range(rows + 2 * ring):
            active_column, active_row = column - ring, row - ring
            if 0 <= active_column < columns and 0 <= active_row < rows:
                units.append(Unit(ORDER[active_column % 4], column, row, False))
            else:
                units.append(Unit(COMMON, column, row, True))
    return units


def _check_length(drawing, key, value, role, low, high):
    name = drawing.name
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{name}: {key} = {value!r} is not a length in um")
    if value <= 0:
        raise LayoutError(f"{name}: {key} = {value} um must be positive")
    drawing.nm(value)
    if not low <= value <= high:
        raise LayoutError(f"{name}: {key} = {value} um is outside the {role} "
                          f"range {low} to {high} um")


def _grow(kit, box, margin):
    x0, y0, x1, y1 = box
    return (snap(kit, x0 - margin), snap(kit, y0 - margin),
            snap(kit, x1 + margin), snap(kit, y1 + margin))


def _along(kit, box, edge, inset, width):
    """A strip inside box along one edge."""
    x0, y0, x1, y1 = _grow(kit, box, -inset)
    if edge == "left":
        return x0, y0, snap(kit, x0 + width), y1
    if edge == "right":
        return snap(kit, x1 - width), y0, x1, y1
    if edge == "below":
        return x0, y0, x1, snap(kit, y0 + width)
    return x0, snap(kit, y1 - width), x1, y1


def _beside(kit, box, edge, gap, size):
    """A square outside box, centred on one edge."""
    x0, y0, x1, y1 = box
    if edge in ("left", "right"):
        low = snap(kit, (y0 + y1) / 2 - size / 2)
        start = snap(kit, x0 - gap - size) if edge == "left" else snap(kit, x1 + gap)
        return start, low, snap(kit, start + size), snap(kit, low + size)
    low = snap(kit, (x0 + x1) / 2 - size / 2)
    start = snap(kit, y0 - gap - size) if edge == "below" else snap(kit, y1 + gap)
    return low, start, snap(kit, low + size), snap(kit, start + size)


def _join(reach, pad, edge):
    """reach stretched across the edge until it covers pad."""
    if edge in ("left", "right"):
        return min(reach[0], pad[0]), reach[1], max(reach[2], pad[2]), reach[3]
    return reach[0], min(reach[1], pad[1]), reach[2], max(reach[3], pad[3])


def build(kit, spec):
    name = spec.name
    try:
        device = kit.device(spec.device)
    except KitError as error:
        raise LayoutError(f"{name}: {error}") from None
    if device.kind != "cap":
        raise LayoutError(f"{name}: device {spec.device} is a {device.kind} device, "
                          "not a capacitor")
    drawing = Drawing(kit, name)
    _check_length(drawing, "unit_w", spec.unit_w, spec.device, device.w_min, device.w_max)
    _check_length(drawing, "unit_l", spec.unit_l, spec.device, device.l_min, device.l_max)
    if not isinstance(spec.dummy_ring, bool):
        raise LayoutError(f"{name}: dummy_ring must be true or false, not {spec.dummy_ring!r}")
    cell = Cell(name, drawing)

    plate, top, via = device.plate_layer, device.top_layer, device.plate_via_layer
    mim, contact_layer = device.body_layer, device.contact_layer
    if not (plate and top and via):
        raise LayoutError(f"{name}: device {spec.device} names no plate, top or via layer")

    # spacings
    rule = kit.rule
    # magic draws a via or MIM contact as its cut grown by a border, so every
    # rule measured to the cut is shorter by that border here
    border = rule(f"{plate}_{via}_enclosure")
    contact_border = rule(f"{contact_layer}_border")
    space = rule(f"{top}_space")
    track = rule(f"{top}_width")
    cut = snap(kit, rule(via) + 2 * border)
    # the row of contacts is at least a track wide, so that its own top metal
    # may serve as the pad
    contact_cut = snap(kit, max(rule(via) + 2 * contact_border, track))
    contact_inset = snap(kit, rule(f"{mim}_{via}_enclosure") - contact_border)
    pad_over = snap(kit, max(rule(f"{top}_{via}_enclosure") - border, (track - cut) / 2))
    contact_over = snap(kit, rule(f"{top}_{contact_layer}_enclosure") - contact_border)
    pad_inset = snap(kit, contact_inset - contact_over)
    bus = snap(kit, 2 * track)
    strap = snap(kit, min(bus, spec.unit_l))
    tie_gap = snap(kit, rule(f"{mim}_{via}_space") - border)
    tie_reach = snap(kit, tie_gap + cut + pad_over)
    plate_margin = snap(kit, max(rule(f"{plate}_{mim}_enclosure"),
                                 tie_gap + cut + rule(f"{plate}_{via}_enclosure_adjacent") - border))
    # a pad may stand out past the body's edge into the gap
    gap_x = snap(kit, max(rule(f"{mim}_space"), 2 * abs(pad_inset) + 2 * space + track))
    gap_y = snap(kit, max(rule(f"{mim}_space"), 2 * abs(pad_inset) + space))
    pitch_x = snap(kit, spec.unit_w + gap_x)
    pitch_y = snap(kit, spec.unit_l + gap_y)

    ring = 1 if spec.dummy_ring else 0
    columns, rows = arrangement(name, spec.units, pitch_x, pitch_y, ring)
    last_column, last_row = columns + 2 * ring - 1, rows + 2 * ring - 1
    # without dummies the outer tracks stand beyond the plate's margin
    x_start = plate_margin if ring else max(plate_margin, snap(kit, pad_inset + space + track))
    y_start = snap(kit, bus + space + tie_reach)

    def body(column, row):
        x0 = snap(kit, x_start + column * pitch_x)
        y0 = snap(kit, y_start + row * pitch_y)
        return x0, y0, snap(kit, x0 + spec.unit_w), snap(kit, y0 + spec.unit_l)

    def track_x(active_column):
        x0, _, x1, _ = body(active_column + ring, 0)
        gap_start = snap(kit, x0 - gap_x) if active_column < columns // 2 else x1
        left = snap(kit, gap_start + (gap_x - track) / 2)
        return left, snap(kit, left + track)

    def side(unit):
        if not unit.dummy:
            return "left" if unit.column - ring < columns // 2 else "right"
        if unit.column in (0, last_column):
            return "left" if unit.column == 0 else "right"
        return "below" if unit.row == 0 else "above"

    # units written at the table's size, so the extraction test holds the drawing to it
    for unit in placement(columns, rows, ring):
        box = body(unit.column, unit.row)
        drawing.rect(device.body_layer, *box)
        # magic writes w across x and l along y
        cell.add(device.model, (unit.net, COMMON), w=spec.unit_w, l=spec.unit_l)

        # one row of cuts only, because magic counts a pad over the whole
        # body as wiring capacitance to the bottom plate
        edge = side(unit)
        contact = _along(kit, box, edge, contact_inset, contact_cut)
        drawing.rect(contact_layer, *contact)
        pad = _grow(kit, contact, contact_over)
        drawing.rect(top, *pad)
        centre_y = snap(kit, (box[1] + box[3]) / 2)

        # dummies tied down beside the body, active units strapped to their track
        if unit.dummy:
            tie = _beside(kit, box, edge, tie_gap, cut)
            drawing.rect(via, *tie)
            drawing.rect(top, *_join(_grow(kit, tie, pad_over), pad, edge))
            continue

        left, right = track_x(unit.column - ring)
        strap_y0 = snap(kit, centre_y - strap / 2)
        drawing.rect(top, *_join((left, strap_y0, right, snap(kit, strap_y0 + strap)), pad, edge))

    # tracks down to the first bus and up to the second
    _, _, _, top_y1 = body(0, last_row)
    _, first_y0, _, _ = body(0, ring)
    _, _, _, last_y1 = body(0, ring + rows - 1)
    low_bus = (0.0, bus)
    high_y0 = snap(kit, top_y1 + tie_reach + space)
    high_bus = (high_y0, snap(kit, high_y0 + bus))
    spans = {PLATES[0]: [], PLATES[1]: []}
    for active_column in range(columns):
        left, right = track_x(active_column)
        net = ORDER[active_column % 4]
        spans[net].append((left, right))
        if net == PLATES[0]:
            drawing.rect(top, left, low_bus[0], right, snap(kit, last_y1 - pad_inset))
        else:
            drawing.rect(top, left, snap(kit, first_y0 + pad_inset), right, high_bus[1])

    # ports: both buses on the top metal, the bottom plate on its own metal
    for net, (y0, y1) in ((PLATES[0], low_bus), (PLATES[1], high_bus)):
        x0 = min(left for left, _ in spans[net])
        x1 = max(right for _, right in spans[net])
        drawing.port(net, top, x0, y0, x1, y1)
    left_x0, bottom_y0, _, _ = body(0, 0)
    _, _, right_x1, _ = body(last_column, 0)
    drawing.port(COMMON, plate, snap(kit, left_x0 - plate_margin), snap(kit, bottom_y0 - plate_margin),
                 snap(kit, right_x1 + plate_margin), snap(kit, top_y1 + plate_margin))
    return cell


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("device", "unit_w", "unit_l", "units"), ("dummy_ring",))
    return build(kit, CapArraySpec(
        name=name, device=table["device"], unit_w=table["unit_w"], unit_l=table["unit_l"],
        units=table["units"], dummy_ring=table.get("dummy_ring", True)))
