"""Device row: parallel fingers of one transistor, each an island of its own.

Every finger is an island from mosrow with the source at the bottom and the
drain at the top.  A device longer than the model bins allow is drawn as
gates in series, and `stack` puts that many equal devices in series in every
finger.  Fingers stand at the minimum diffusion gap and share horizontal poly
bands that are contacted outside both ends of the row, so the gate needs no
contact between fingers.

An optional dummy at each end of the row stands at the same gap, with its
source and drain on the body rail.  Its gate lies on the shared bands and so
is G: a gate of its own would need two poly end caps and the poly spacing
between it and the next finger, which is wider than the diffusion gap.

Tap columns at both ends, and between groups of fingers where the row is
longer than the latch-up distance allows, tie the body to its rail.  The
source track and the body rail run below the row, the drain and gate tracks
above it, all in metal 1 across the whole cell.
"""

import math
from dataclasses import dataclass

from hawkwake.kit import KitError
from hawkwake.primitives import mosrow, wiring
from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mirror import LATCHUP_MARGIN
from hawkwake.primitives.mosrow import snap

PORTS = ("D", "G", "S")


@dataclass(frozen=True)
class RowSpec:
    name: str
    device: str            # kit device role, a pMOS or nMOS
    w: float               # finger width, um
    l: float               # length of each stacked device, um
    fingers: int           # fingers in parallel
    dummies: bool = False  # a dummy at each end of the row
    stack: int = 1         # equal devices in series in every finger
    body: str = ""         # body port, VSS for nMOS and VDD for pMOS when empty


def _whole(name, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name}: {key} must be a whole number of at least 1, not {value!r}")


def body_port(device, body=""):
    return body or ("VDD" if device.polarity == "p" else "VSS")


def group_sizes(islands, most):
    """Islands per group between tap columns, at most `most` each, as even as they come.

        9 islands, at most 4:  3 3 3
       10 islands, at most 4:  4 3 3
    """
    if islands < 1 or most < 1:
        raise LayoutError(f"{islands} islands do not split into groups of at most {most}")
    count = math.ceil(islands / most)
    size, extra = divmod(islands, count)
    return [size + 1] * extra + [size] * (count - extra)


def build(kit, spec):
    try:
        device = kit.device(spec.device)
    except KitError as error:
        raise LayoutError(f"{spec.name}: {error}") from None
    if device.kind != "mos":
        raise LayoutError(f"{spec.name}: {spec.device} is a {device.kind} device, not a transistor")
    _whole(spec.name, "fingers", spec.fingers)
    _whole(spec.name, "stack", spec.stack)
    if not isinstance(spec.dummies, bool):
        raise LayoutError(f"{spec.name}: dummies must be true or false, not {spec.dummies!r}")
    body = body_port(device, spec.body)
    if not isinstance(body, str) or not body.isidentifier() or body in PORTS:
        raise LayoutError(f"{spec.name}: the body port must be a name other than "
                          f"{', '.join(PORTS)}, not {body!r}")
    for key, value in (("w", spec.w), ("l", spec.l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{spec.name}: {key} must be a length above 0 um, not {value!r}")

    drawing = Drawing(kit, spec.name)
    segments = max(1, math.ceil(spec.l / device.l_max - 1e-9))
    width = drawing.nm(spec.w) / 1000
    length_nm = drawing.nm(spec.l)
    if length_nm % (segments * kit.grid_nm):
        raise LayoutError(f"{spec.name}: l = {spec.l} um does not split into "
                          f"{segments} gates on the {kit.grid_nm} nm grid")
    segment_l = length_nm // segments / 1000
    mosrow.check_size(kit, device, width, segment_l)
    gates = segments * spec.stack
    cell = Cell(spec.name, drawing)
    track_width, track_pitch = kit.rule("track_width"), kit.rule("track_pitch")

    # column spacings, a poly contact column between each end island and its tap
    gap = kit.rule("diff_space")
    tap_width = snap(kit, kit.rule("contact") + 2 * kit.rule("diff_contact_enclosure"))
    contact_offset = snap(kit, kit.rule("poly_contact_diff_space") + kit.rule("contact") / 2)
    clearance = snap(kit, 2 * contact_offset)
    pad = snap(kit, kit.rule("contact") / 2 + kit.rule("poly_contact_enclosure"))
    well_margin = max(kit.rule("nwell_pdiff_enclosure"), kit.rule("nwell_ntap_enclosure"))

    # no diffusion of a group farther from a tap than the latch-up distance
    reach = kit.rule("latchup_tap_distance") - LATCHUP_MARGIN
    if clearance + width / 2 > reach:
        raise LayoutError(f"{spec.name}: a finger of w = {spec.w} um reaches farther from its "
                          f"taps than the latch-up distance allows; draw more, narrower fingers")
    most = max(1, int((2 * (reach - clearance) + gap) // (width + gap)))
    roles = ["dummy"] * spec.dummies + ["finger"] * spec.fingers + ["dummy"] * spec.dummies
    sizes = group_sizes(len(roles), most)

    # rows from the bottom: body rail, source track, islands, drain track, gate track
    source_y = track_pitch
    y0 = max(well_margin, source_y)
    taps = [well_margin]
    x = snap(kit, well_margin + tap_width + clearance)
    fingers, dummies, gate_points = [], [], []
    start = 0

    for size in sizes:
        shapes = []
        for role in roles[start:start + size]:
            index = len(fingers) + len(dummies)
            inner = tuple(f"{spec.name}_n{index}_{k}" for k in range(gates - 1))
            ends = (body, body) if role == "dummy" else ("S", "D")
            island = mosrow.Island((ends[0],) + inner + (ends[1],), ("G",) * gates,
                                   (True,) + (False,) * (gates - 1) + (True,))
            shape = mosrow.island(drawing, cell, device, body, width, segment_l, x, y0, island)
            shapes.append(shape)
            if role == "dummy":
                dummies.append(shape)
            else:
                fingers.append(shape)
                cell.fingers.append(("D", (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2))
            x = snap(kit, x + width + gap)
        start += size

        # poly bands across the group, joined and contacted outside both end islands
        bands = shapes[0].gates
        columns = (snap(kit, shapes[0].x0 - contact_offset), snap(kit, shapes[-1].x1 + contact_offset))
        for band in bands:
            drawing.rect("poly", snap(kit, columns[0] - pad), band.y0,
                         snap(kit, columns[1] + pad), band.y1)
        for column in columns:
            drawing.rect("poly", snap(kit, column - pad), bands[0].y0,
                         snap(kit, column + pad), bands[-1].y1)
            for band in bands:
                wiring.poly_contact(drawing, column, snap(kit, (band.y0 + band.y1) / 2))
            gate_points.append((column, snap(kit, (bands[0].y0 + bands[0].y1) / 2)))

        x = snap(kit, shapes[-1].x1 + clearance)
        taps.append(x)
        x = snap(kit, x + tap_width + clearance)
    top = fingers[0].y1
    right_x = snap(kit, taps[-1] + tap_width + well_margin)
    drain_y = snap(kit, top + track_pitch - track_width)
    gate_y = snap(kit, drain_y + track_pitch)

    for name, y in (("D", drain_y), ("G", gate_y), ("S", source_y), (body, 0.0)):
        drawing.port(name, "m1", 0.0, y, right_x, snap(kit, y + track_width))

    def middle(region):
        return snap(kit, (region.y0 + region.y1) / 2)

    def strip(x, y_from, y_to):
        # the via's own pad joins a region that overlaps its track
        if y_from != y_to:
            half = kit.rule("li_width") / 2
            drawing.rect("li", snap(kit, x - half), min(y_from, y_to),
                         snap(kit, x + half), max(y_from, y_to))

    def down(x, y_from, y_track):
        strip(x, y_from, snap(kit, y_track + track_width / 2))
        wiring.via(drawing, "li", "m1", x, snap(kit, y_track + track_width / 2))

    def up(x, y_from, y_track):
        strip(x, y_from, snap(kit, y_track + track_width))
        wiring.via(drawing, "li", "m1", x, snap(kit, y_track + track_width / 2))

    for shape in fingers:
        xc = snap(kit, (shape.x0 + shape.x1) / 2)
        down(xc, middle(shape.regions[0]), source_y)
        up(xc, middle(shape.regions[-1]), drain_y)

    # dummy source and drain down the dummy's centre, over its own gates
    for shape in dummies:
        down(snap(kit, (shape.x0 + shape.x1) / 2), middle(shape.regions[-1]), 0.0)

    for gate_x, band_y in gate_points:
        up(gate_x, band_y, gate_y)

    # tap columns at both ends and between groups, joined to the body rail
    for tx0 in taps:
        tx1 = snap(kit, tx0 + tap_width)
        wiring.tap_strip(drawing, device, tx0, y0, tx1, top)
        down(snap(kit, (tx0 + tx1) / 2), top, 0.0)

    if device.well_layer:
        drawing.rect(device.well_layer, 0.0, 0.0, right_x, snap(kit, top + well_margin))

    seen = set()
    cell.probes = [p for p in cell.probes if not (p in seen or seen.add(p))]
    cell.instances = mosrow.merge(cell.instances)
    return cell


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("device", "w", "l", "fingers"), ("dummies", "stack", "body"))
    return build(kit, RowSpec(
        name=name, device=table["device"], w=table["w"], l=table["l"],
        fingers=table["fingers"], dummies=table.get("dummies", False),
        stack=table.get("stack", 1), body=table.get("body", "")))
