"""Ratioed current mirror: unit devices in one row of islands, common centroid.

Every unit is a series stack of equal gates, so a device longer than the
model bins allow is drawn as fingers in series.  When any count is odd,
every unit is drawn as two parallel fingers of half its width, so that each
device has an even number of fingers.  A unit whose fingers would be
narrower than the model minimum or than a diffusion contact needs is
refused.  The fingers stand in mirror pairs about the row centre and every
output's centroid lies on the input's.

Tap columns cut the row into groups of even, mirrored sizes, so that every
diffusion lies within the latch-up distance of a tap.  A group is a dummy,
its fingers and a dummy, all at the active pitch.  The gates of a group
share horizontal poly bands, which cross the dummies too and are contacted
on a poly strip outside each dummy, so the dummy gates sit on the input.
Sources and dummies go down to the supply rail and drains up to one track
per net.
"""

import math
from dataclasses import dataclass

from hawkwake.primitives import guardring, mosrow, wiring
from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mosrow import snap

# groups are sized this far inside the kit's latch-up distance, um
LATCHUP_MARGIN = 1.0


@dataclass(frozen=True)
class MirrorSpec:
    name: str
    device: str            # kit device role, a pMOS or nMOS
    w: float               # unit width, um
    l: float               # unit length, um, split into series gates
    inputs: int            # units of the diode-connected input
    outputs: tuple         # (port name, units) per output
    supply: str = "VDD"
    input_port: str = "IN"
    ring: bool = False     # a guard ring on the supply around the whole mirror


def fingers_per_unit(counts):
    """Two parallel fingers per unit when any count is odd, else one."""
    return 2 if any(units % 2 for _, units in counts) else 1


def placement(counts):
    """Finger order left to right, which reads the same from either end.

    counts lists (name, units).  Fingers are dealt in mirror pairs from the
    row ends inward, one pair of every name that has one left per round:

        IN 2, A 1, B 3 units, so two fingers each
        IN A B IN B B | B B IN B A IN
    """
    for name, units in counts:
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise LayoutError(f"device {name} needs at least one unit, not {units!r}")
    split = fingers_per_unit(counts)
    pairs = {name: units * split // 2 for name, units in counts}
    half = []
    while any(pairs.values()):
        for name, _ in counts:
            if pairs[name]:
                half.append(name)
                pairs[name] -= 1
    return half + half[::-1]


def group_sizes(fingers, most):
    """Fingers per group between tap columns, even and mirrored, at most `most` each.

    The fewest groups that fit are taken, and one more when an even count of
    groups would leave a mirrored pair of groups with an odd size:

        36 fingers, at most 18:  18 18
        30 fingers, at most 16:  10 10 10
    """
    most -= most % 2
    if fingers < 2 or fingers % 2 or most < 2:
        raise LayoutError(f"{fingers} fingers do not split into even groups of at most {most}")
    count = math.ceil(fingers / most)
    if count % 2 == 0 and fingers % 4:
        count += 1
    pairs, extra = divmod(fingers // 2, count)
    sizes = [pairs] * count
    if extra % 2:
        sizes[count // 2] += 1
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[-1 - index] += 1
    return [2 * size for size in sizes]


def build(kit, spec):
    device = kit.device(spec.device)
    if device.kind != "mos":
        raise LayoutError(f"{spec.name}: {spec.device} is not a transistor")
    if isinstance(spec.inputs, bool) or not isinstance(spec.inputs, int) or spec.inputs < 1:
        raise LayoutError(f"{spec.name}: the input needs at least one unit")
    if not spec.outputs:
        raise LayoutError(f"{spec.name}: a mirror needs at least one output")
    names = [spec.input_port] + [name for name, _ in spec.outputs]
    if len(set(names + [spec.supply])) != len(names) + 1:
        raise LayoutError(f"{spec.name}: port names must differ")
    if not isinstance(spec.ring, bool):
        raise LayoutError(f"{spec.name}: ring must be true or false, not {spec.ring!r}")
    counts = [(spec.input_port, spec.inputs)] + list(spec.outputs)
    order = placement(counts)

    segments = max(1, math.ceil(spec.l / device.l_max - 1e-9))
    segment_l = spec.l / segments
    drawing = Drawing(kit, spec.name)
    unit_nm = drawing.nm(spec.w)
    if drawing.nm(segment_l) * segments != drawing.nm(spec.l):
        raise LayoutError(f"{spec.name}: l = {spec.l} um does not split into "
                          f"{segments} gates on the grid")
    mosrow.check_size(kit, device, spec.w, segment_l)

    # finger width, on the grid and wide enough for a contact
    split = fingers_per_unit(counts)
    if unit_nm % (split * kit.grid_nm):
        raise LayoutError(f"{spec.name}: a count is odd, so each unit of w = {spec.w} um is "
                          f"drawn as {split} fingers, and {unit_nm / split / 1000:g} um is off "
                          f"the {kit.grid_nm} nm grid")
    width = unit_nm // split / 1000
    contactable = snap(kit, kit.rule("contact") + 2 * kit.rule("diff_contact_enclosure"))
    least = max(device.w_min, contactable)
    if unit_nm // split < drawing.nm(least):
        if width < device.w_min:
            reason = f"under the {device.model} minimum of {device.w_min} um"
        else:
            reason = f"under the {contactable:g} um that a diffusion contact needs"
        if split == 1:
            raise LayoutError(f"{spec.name}: w = {spec.w} um is {reason}")
        raise LayoutError(f"{spec.name}: a count is odd, so each unit of w = {spec.w} um is "
                          f"drawn as {split} fingers of {width:g} um, {reason}, "
                          f"so w must be at least {split * least:g} um")
    cell = Cell(spec.name, drawing)
    track_width, track_pitch = kit.rule("track_width"), kit.rule("track_pitch")
    supply = spec.supply
    body = supply

    # column spacings, a poly contact column between each dummy and its tap
    gap = kit.rule("diff_space")
    tap_width = contactable
    contact_offset = snap(kit, kit.rule("poly_contact_diff_space") + kit.rule("contact") / 2)
    clearance = snap(kit, 2 * contact_offset)
    pad = snap(kit, kit.rule("contact") / 2 + kit.rule("poly_contact_enclosure"))
    well_margin = max(kit.rule("nwell_pdiff_enclosure"), kit.rule("nwell_ntap_enclosure"))

    # no diffusion of a group farther from a tap than the latch-up distance
    reach = kit.rule("latchup_tap_distance") - LATCHUP_MARGIN
    most = max(2, int((2 * (reach - clearance) + gap) // (width + gap)) - 2)
    sizes = group_sizes(len(order), most)

    rail = snap(kit, track_width / 2)
    y0 = well_margin
    half_li = kit.rule("li_width") / 2
    taps = [well_margin]
    x = snap(kit, well_margin + tap_width + clearance)
    actives, dummies, gate_points = [], [], []
    island_index = 0
    start = 0

    # one group, every diffusion gap the active gap:
    #   tap  contacts  dummy finger ... finger dummy  contacts  tap
    for size in sizes:
        shapes = []
        for name in ["dummy"] + order[start:start + size] + ["dummy"]:
            inner = tuple(f"{spec.name}_n{island_index}_{k}" for k in range(segments - 1))
            island_index += 1
            drain = supply if name == "dummy" else name
            nets = (supply,) + inner + (drain,)
            gates = (spec.input_port,) * segments
            contacted = (True,) + (False,) * (segments - 1) + (True,)
            shape = mosrow.island(drawing, cell, device, body, width, segment_l, x, y0,
                                  mosrow.Island(nets, gates, contacted))
            shapes.append(shape)
            if name == "dummy":
                dummies.append(shape)
            else:
                actives.append((name, shape))
                cell.fingers.append((name, (shape.x0 + shape.x1) / 2, (shape.y0 + shape.y1) / 2))
            x = snap(kit, x + width + gap)
        start += size

        # poly bands across the group, joined and contacted outside both dummies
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
    top = dummies[0].y1
    right_x = snap(kit, taps[-1] + tap_width + well_margin)

    # drain tracks above the row, one per net, input on top
    track_y = {}
    y = snap(kit, top + track_pitch - track_width)
    for name in [n for n, _ in spec.outputs] + [spec.input_port]:
        track_y[name] = y
        y = snap(kit, y + track_pitch)
    for name, ty in track_y.items():
        drawing.port(name, "m1", 0.0, ty, right_x, snap(kit, ty + track_width))

    def middle(region):
        return snap(kit, (region.y0 + region.y1) / 2)

    def strip(x, y_low, y_high):
        drawing.rect("li", snap(kit, x - half_li), y_low, snap(kit, x + half_li), y_high)

    for name, shape in actives:
        xc = snap(kit, (shape.x0 + shape.x1) / 2)
        ty = track_y[name]
        strip(xc, middle(shape.regions[-1]), snap(kit, ty + track_width))
        wiring.via(drawing, "li", "m1", xc, snap(kit, ty + track_width / 2))
        strip(xc, rail, middle(shape.regions[0]))
        wiring.via(drawing, "li", "m1", xc, rail)

    # dummy source and drain down the dummy's centre, over its own gates
    for shape in dummies:
        xc = snap(kit, (shape.x0 + shape.x1) / 2)
        strip(xc, rail, middle(shape.regions[-1]))
        wiring.via(drawing, "li", "m1", xc, rail)

    # gates up to the input track
    ty = track_y[spec.input_port]
    for gate_x, gate_y in gate_points:
        strip(gate_x, gate_y, snap(kit, ty + track_width))
        wiring.via(drawing, "li", "m1", gate_x, snap(kit, ty + track_width / 2))

    drawing.port(supply, "m1", 0.0, 0.0, right_x, track_width)

    # tap columns at both ends and between groups, joined to the rail
    for tx0 in taps:
        tx1 = snap(kit, tx0 + tap_width)
        wiring.tap_strip(drawing, device, tx0, y0, tx1, top)
        xc = snap(kit, (tx0 + tx1) / 2)
        strip(xc, rail, top)
        wiring.via(drawing, "li", "m1", xc, rail)

    if device.well_layer:
        drawing.rect(device.well_layer, 0.0, 0.0, right_x, snap(kit, top + well_margin))

    seen = set()
    cell.probes = [p for p in cell.probes if not (p in seen or seen.add(p))]
    cell.instances = mosrow.merge(cell.instances)

    # the body is the supply, so the ring is a tap of the supply
    if spec.ring:
        guardring.add_ring(cell, "ntap" if device.polarity == "p" else "ptap", supply)
    return cell


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("device", "w", "l", "inputs", "outputs"),
                ("supply", "input_port", "ring"))
    outputs = table["outputs"]
    if not isinstance(outputs, dict):
        raise LayoutError(f"{name}: outputs must be a table of port names and unit counts")
    return build(kit, MirrorSpec(
        name=name, device=table["device"], w=table["w"], l=table["l"],
        inputs=table["inputs"], outputs=tuple(outputs.items()),
        supply=table.get("supply", "VDD"), input_port=table.get("input_port", "IN"),
        ring=table.get("ring", False)))
