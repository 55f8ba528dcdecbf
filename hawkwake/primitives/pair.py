"""Common-centroid pair: two devices of one role in two rows of islands.

Device A and device B each have their own finger count, and B may have its
own width and length.  The fingers are dealt into two rows with half of
each device in every row.  Both rows read the same from either end where
the counts allow (ABBA over BAAB); a device with an odd count per row takes
the middle, and when both are odd the middle is AB in the lower row and BA
in the upper one.  Either way both centroids fall on the centre of the
array.  When a finger count is odd, every finger of both devices is drawn
as two: as two parallel fingers of half its width where half the width can
still be contacted, otherwise as two islands in series with half of its
gates each, the source half in the lower row and the drain half in the
upper one.

Every island has its source at the bottom and its drain at the top.  Its
gates are joined by a poly strip in the gap to its right and contacted
above the row, so every gap holds one gate contact and the columns sit at
one pitch, set by the widest island.  Islands of unequal size are aligned
to the lower left of their column in the lower row and to the upper right
in the upper row, which keeps the centroids on the centre.  Tap columns
cut each row into groups of the same sizes in both rows, with a dummy at
each end of every group the size of the finger beside it.  Each row has
its rails below and its drain and gate tracks above the tallest island;
m2 straps on the right join the two rows.  The middle nets of series
halves run on tracks of their own between the rows.

The taps and dummies sit on the body net: the common source for a pMOS
pair in its own n-well, VSS for an nMOS pair.
"""

import math
from dataclasses import dataclass

from hawkwake.kit import KitError
from hawkwake.primitives import guardring, mosrow, wiring
from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mirror import LATCHUP_MARGIN
from hawkwake.primitives.mosrow import snap

DRAINS = {"A": "DA", "B": "DB"}
GATES = {"A": "GA", "B": "GB"}
SOURCE = "S"


@dataclass(frozen=True)
class PairSpec:
    name: str
    device: str            # kit device role, a pMOS or nMOS
    w: float               # finger width of A, um
    l: float               # length of A, um, split into series gates
    fingers: tuple         # fingers of A and of B
    body: str | None = None
    ring: bool = False     # a guard ring on the body around the whole pair
    w_b: float | None = None   # B's own finger width and length, A's when absent
    l_b: float | None = None


@dataclass(frozen=True)
class Form:
    """How the fingers of one device are drawn."""
    width: float           # of one island, um
    gates: int             # series gates in one island
    gate_l: float
    series: bool           # each finger as two islands in series, one in each row


def _form(kit, drawing, device, name, keys, w, l, split):
    """The islands of a device of finger width w and length l; split is 1 or 2."""
    key_w, key_l = keys
    for key, value in ((key_w, w), (key_l, l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{name}: {key} = {value!r} is not a length")
        try:
            drawing.nm(value)
        except LayoutError:
            raise LayoutError(f"{name}: {key} = {value} um is off the "
                              f"{kit.grid_nm} nm grid") from None

    segments = max(1, math.ceil(l / device.l_max - 1e-9))
    segment_l = l / segments
    try:
        on_grid = drawing.nm(segment_l) * segments == drawing.nm(l)
    except LayoutError:
        on_grid = False
    if not on_grid:
        raise LayoutError(f"{name}: {key_l} = {l} um does not split into "
                          f"{segments} gates on the grid")
    for key, value, low, high in ((key_w, w, device.w_min, device.w_max),
                                  (key_l, segment_l, device.l_min, device.l_max)):
        if not low <= value <= high:
            raise LayoutError(f"{name}: {key} = {value} um is outside its model range "
                              f"{low} to {high} um ({device.model})")
    contactable = snap(kit, kit.rule("contact") + 2 * kit.rule("diff_contact_enclosure"))
    if w < contactable:
        raise LayoutError(f"{name}: {key_w} = {w} um is under the {contactable:g} um "
                          "that a diffusion contact needs")
    if split == 1:
        return Form(w, segments, segment_l, False)

    # odd counts: two of half the width, else two halves of the gates in series
    finger_nm = drawing.nm(w)
    half = finger_nm // 2 / 1000
    if finger_nm % (2 * kit.grid_nm):
        reason = f"drawn as two, and {finger_nm / 2000:g} um is off the {kit.grid_nm} nm grid"
    elif half < device.w_min:
        reason = (f"drawn as two of {half:g} um, under the {device.model} minimum "
                  f"of {device.w_min} um")
    elif half < contactable:
        reason = (f"drawn as two of {half:g} um, under the {contactable:g} um "
                  "that a diffusion contact needs")
    else:
        return Form(half, segments, segment_l, False)
    if segments % 2 == 0:
        return Form(w, segments // 2, segment_l, True)
    gates = "its one gate" if segments == 1 else f"its {segments} series gates"
    raise LayoutError(f"{name}: a count is odd, so each finger of {key_w} = {w} um is "
                      f"{reason}, and {gates} cannot be halved either")


def _height(kit, form):
    """Height of an island of the form, diffusion end to end."""
    end = mosrow.region_length(kit, True, True)
    plain = mosrow.region_length(kit, False, False)
    return snap(kit, 2 * end + (form.gates - 1) * plain + form.gates * form.gate_l)


def _deal(pairs, first):
    """Half a row: one name of each that has a mirrored pair left, per round."""
    left = dict(pairs)
    order = [first] + [name for name in left if name != first]
    half = []
    while any(left.values()):
        for name in order:
            if left[name]:
                half.append(name)
                left[name] -= 1
    return half


def placement(a, b):
    """Lower and upper row, left to right, for even finger counts a and b.

        a 4, b 4:   A B B A   over  B A A B
        a 2, b 6:   B A B B   over  B B A B
        a 2, b 14:  B B B A B B B B  over  B B B B A B B B
    """
    for name, count in (("A", a), ("B", b)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
            raise LayoutError(f"device {name} needs an even count of at least 2 fingers, "
                              f"not {count!r}")
    per_row = {"A": a // 2, "B": b // 2}
    pairs = {name: count // 2 for name, count in per_row.items()}
    rows = []
    for first, second in (("A", "B"), ("B", "A")):
        half = _deal(pairs, first)
        middle = [name for name in (first, second) if per_row[name] % 2]
        rows.append(half + middle + half[::-1])
    return rows


def group_sizes(count, most):
    """Slots per group between tap columns, the same read from either end.

        8 slots, at most 6:  4 4
        9 slots, at most 4:  3 3 3
        7 slots, at most 3:  2 3 2
    """
    if count < 1 or most < 1:
        raise LayoutError(f"{count} slots do not split into groups of at most {most}")
    groups = math.ceil(count / most)
    if count % 2 and groups % 2 == 0:
        groups += 1
    size, extra = divmod(count, groups)
    sizes = [size] * groups
    if extra % 2:
        sizes[groups // 2] += 1
    for index in range(extra // 2):
        sizes[index] += 1
        sizes[-1 - index] += 1
    return sizes


def _count(name, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name}: {key} must be a whole number of at least 1, not {value!r}")


def build(kit, spec):
    try:
        device = kit.device(spec.device)
    except KitError as error:
        raise LayoutError(f"{spec.name}: {error}") from None
    if device.kind != "mos":
        raise LayoutError(f"{spec.name}: {spec.device} is a {device.kind} device, "
                          "not a transistor")
    if len(spec.fingers) != 2:
        raise LayoutError(f"{spec.name}: a pair needs two finger counts, not {spec.fingers!r}")
    for key, value in zip(("fingers_a", "fingers_b"), spec.fingers):
        _count(spec.name, key, value)
    if not isinstance(spec.ring, bool):
        raise LayoutError(f"{spec.name}: ring must be true or false, not {spec.ring!r}")

    tied = device.polarity == "p"
    body = spec.body if spec.body is not None else (SOURCE if tied else "VSS")
    signals = set(DRAINS.values()) | set(GATES.values())
    if not isinstance(body, str) or not body or body in signals:
        raise LayoutError(f"{spec.name}: body {body!r} must be a net name other than "
                          f"{', '.join(sorted(signals))}")
    if body == SOURCE and not tied:
        raise LayoutError(f"{spec.name}: an nMOS pair's body is the substrate, "
                          f"so it cannot be the source {SOURCE}")
    separate = body != SOURCE

    drawing = Drawing(kit, spec.name)
    split = 2 if any(count % 2 for count in spec.fingers) else 1
    sizes = {"A": (("w", "l"), spec.w, spec.l),
             "B": (("w_b", "l_b"), spec.w if spec.w_b is None else spec.w_b,
                   spec.l if spec.l_b is None else spec.l_b)}
    forms = {name: _form(kit, drawing, device, spec.name, keys, w, l, split)
             for name, (keys, w, l) in sizes.items()}
    middles = {name: f"{spec.name}_mid{name}" for name, form in forms.items() if form.series}
    rows = placement(*(count * split for count in spec.fingers))
    cell = Cell(spec.name, drawing)
    track_width, track_pitch = kit.rule("track_width"), kit.rule("track_pitch")

    # one gate contact column in every gap
    contact = kit.rule("contact")
    contact_offset = snap(kit, kit.rule("poly_contact_diff_space") + contact / 2)
    gap = snap(kit, 2 * contact_offset)
    tap_width = snap(kit, contact + 2 * kit.rule("diff_contact_enclosure"))
    pad = snap(kit, contact / 2 + kit.rule("poly_contact_enclosure"))
    strip_x = (kit.rule("poly_diff_space"), snap(kit, kit.rule("poly_diff_space")
                                                 + kit.rule("poly_width")))
    well_margin = max(kit.rule("nwell_pdiff_enclosure"), kit.rule("nwell_ntap_enclosure"))
    half_li = kit.rule("li_width") / 2

    # no diffusion of a group farther from a tap than the latch-up distance
    width = max(form.width for form in forms.values())
    reach = kit.rule("latchup_tap_distance") - LATCHUP_MARGIN
    most = math.floor((2 * reach - 2 * width - 3 * gap) / (width + gap) + 1e-9)
    if most < 1:
        raise LayoutError(f"{spec.name}: fingers of {width:g} um leave no diffusion within "
                          f"{reach:g} um of a tap")
    groups = group_sizes(len(rows[0]), most)

    # columns shared by both rows: tap, dummy, slots, dummy, tap, ...
    # a dummy takes the size of the slot beside it
    taps = [well_margin]
    columns = []
    x = snap(kit, well_margin + tap_width + gap)
    start = 0
    for size in groups:
        slots = list(range(start, start + size))
        for slot, beside in [(None, slots[0])] + list(zip(slots, slots)) + [(None, slots[-1])]:
            columns.append((slot, beside, x))
            x = snap(kit, x + width + gap)
        taps.append(x)
        x = snap(kit, x + tap_width + gap)
        start += size
    right_x = snap(kit, taps[-1] + tap_width + well_margin)

    def strip(x, y_low, y_high):
        drawing.rect("li", snap(kit, x - half_li), y_low, snap(kit, x + half_li), y_high)

    def middle(low, high):
        return snap(kit, (low + high) / 2)

    # rows bottom up: body rail, source rail, islands, drain and gate tracks;
    # the lower row sits on its rails and the upper row hangs from its tracks
    tracks = {}
    middle_tracks = {}
    y = 0.0
    island_index = 0
    diffusion_y = []
    for row_index, row in enumerate(rows):
        rails = {}
        for net in ([body] if separate else []) + [SOURCE]:
            rails[net] = y
            y = snap(kit, y + track_pitch)
        y0 = snap(kit, y)
        source_y = snap(kit, rails[SOURCE] + track_width / 2)
        body_y = snap(kit, rails[body] + track_width / 2)
        tallest = max(_height(kit, forms[row[beside]]) for _, beside, _ in columns)

        shapes = []
        for slot, beside, column_x in columns:
            name = row[beside]
            form = forms[name]
            x0, island_y = column_x, y0
            if row_index:
                x0 = snap(kit, column_x + width - form.width)
                island_y = snap(kit, y0 + tallest - _height(kit, form))
            inner = tuple(f"{spec.name}_n{island_index}_{k}" for k in range(form.gates - 1))
            island_index += 1
            if slot is None:
                nets, gate = (body,) + inner + (body,), body
            else:
                ends = (SOURCE, DRAINS[name])
                if form.series:
                    ends = (middles[name], DRAINS[name]) if row_index else (SOURCE, middles[name])
                nets = ends[:1] + inner + ends[1:]
                gate = GATES[name]
            island = mosrow.Island(nets, (gate,) * form.gates,
                                   (True,) + (False,) * (form.gates - 1) + (True,))
            shape = mosrow.island(drawing, cell, device, body, form.width, form.gate_l,
                                  x0, island_y, island)
            shapes.append((slot, shape))
            if slot is not None:
                cell.fingers.append((DRAINS[name], (shape.x0 + shape.x1) / 2,
                                     (shape.y0 + shape.y1) / 2))
        top = snap(kit, y0 + tallest)
        band_top = max(shape.gates[-1].y1 for _, shape in shapes)
        diffusion_y.append((y0, top))

        # gate strip beside the island, contact above the row clear of every gate
        contact_y = snap(kit, band_top + kit.rule("poly_space") + pad)
        pad_top = snap(kit, contact_y + pad)
        for _, shape in shapes:
            drawing.rect("poly", snap(kit, shape.x1 + strip_x[0]), shape.gates[0].y0,
                         snap(kit, shape.x1 + strip_x[1]), pad_top)
            wiring.poly_contact(drawing, snap(kit, shape.x1 + contact_offset), contact_y)

        # tracks above the row, drains then gates, then the middle nets below the next row
        y = snap(kit, max(top, pad_top) + track_pitch - track_width)
        row_tracks = {}
        for net in (DRAINS["A"], DRAINS["B"], GATES["A"], GATES["B"]):
            row_tracks[net] = y
            y = snap(kit, y + track_pitch)
        if row_index == 0:
            for net in middles.values():
                middle_tracks[net] = y
                y = snap(kit, y + track_pitch)
        row_tracks.update(rails)
        for net, track_y in row_tracks.items():
            tracks.setdefault(net, []).append(track_y)

        def landing(net):
            return snap(kit, {**middle_tracks, **row_tracks}[net] + track_width / 2)

        for slot, shape in shapes:
            xc = snap(kit, (shape.x0 + shape.x1) / 2)
            gate_x = snap(kit, shape.x1 + contact_offset)
            drain = shape.regions[-1]
            source = shape.regions[0]
            if slot is None:
                # dummy gate joined to its drain, the whole dummy down to the body rail
                drawing.rect("li", snap(kit, xc - half_li), snap(kit, drain.y1 - 2 * half_li),
                             snap(kit, gate_x + contact / 2), pad_top)
                strip(xc, body_y, middle(drain.y0, drain.y1))
                wiring.via(drawing, "li", "m1", xc, body_y)
                continue
            drain_y = landing(drain.net)
            strip(xc, middle(drain.y0, drain.y1), snap(kit, drain_y + track_width / 2))
            wiring.via(drawing, "li", "m1", xc, drain_y)
            low_y = landing(source.net)
            strip(xc, low_y, middle(source.y0, source.y1))
            wiring.via(drawing, "li", "m1", xc, low_y)
            gate_y = landing(GATES[row[slot]])
            strip(gate_x, contact_y, snap(kit, gate_y + track_width / 2))
            wiring.via(drawing, "li", "m1", gate_x, gate_y)
            if drain.net in middle_tracks:
                cell.probes.append((drain.net, device.diff_layer, xc,
                                    middle(drain.y0, drain.y1)))

        # tap columns joined to the body rail
        for tap_x in taps:
            wiring.tap_strip(drawing, device, tap_x, y0, snap(kit, tap_x + tap_width), top)
            xc = snap(kit, tap_x + tap_width / 2)
            strip(xc, body_y, top)
            wiring.via(drawing, "li", "m1", xc, body_y)
        y = snap(kit, y)

    # m2 straps on the right join each net's tracks in both rows
    order = [DRAINS["A"], DRAINS["B"], GATES["A"], GATES["B"], SOURCE] + ([body] if separate else [])
    end_x = snap(kit, right_x + track_pitch * len(order))
    for index, net in enumerate(order):
        strap_x = snap(kit, right_x + track_pitch * (index + 0.5))
        low, high = (snap(kit, track_y + track_width / 2) for track_y in tracks[net])
        drawing.rect("m2", snap(kit, strap_x - track_width / 2), low,
                     snap(kit, strap_x + track_width / 2), high)
        for landing_y in (low, high):
            wiring.via(drawing, "m1", "m2", strap_x, landing_y)
    for net in order:
        lower, upper = tracks[net]
        drawing.port(net, "m1", 0.0, lower, end_x, snap(kit, lower + track_width))
        drawing.rect("m1", 0.0, upper, end_x, snap(kit, upper + track_width))
    for track_y in middle_tracks.values():
        drawing.rect("m1", 0.0, track_y, right_x, snap(kit, track_y + track_width))

    if device.well_layer:
        drawing.rect(device.well_layer, 0.0, snap(kit, diffusion_y[0][0] - well_margin),
                     right_x, snap(kit, diffusion_y[-1][1] + well_margin))

    # the body is the well or the substrate, so the ring is a tap of the body
    if spec.ring:
        guardring.add_ring(cell, "ntap" if tied else "ptap", body)

    seen = set()
    cell.probes = [p for p in cell.probes if not (p in seen or seen.add(p))]
    cell.instances = mosrow.merge(cell.instances)
    return cell


def outline(cell):
    """Bounding box of everything drawn, (x0, y0, x1, y1) in um."""
    return tuple(value / 1000 for value in cell.drawing.bbox())


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("device", "w", "l", "fingers_a", "fingers_b"),
                ("w_b", "l_b", "body", "ring"))
    return build(kit, PairSpec(
        name=name, device=table["device"], w=table["w"], l=table["l"],
        fingers=(table["fingers_a"], table["fingers_b"]), body=table.get("body"),
        ring=table.get("ring", False), w_b=table.get("w_b"), l_b=table.get("l_b")))
