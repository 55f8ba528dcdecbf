"""Poly resistor array: equal strips in series, with dummy strips at both ends.

Strips run along y at the minimum resistor spacing, each a body between two
contact heads.  Active strips are joined head to head in local interconnect,
alternately at the top and the bottom, so the chain snakes across the row.
Dummy heads are tied to the substrate taps at the two sides of the row.
"""

from dataclasses import dataclass

from hawkwake.kit import KitError
from hawkwake.primitives import guardring, mosrow, wiring
from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mosrow import snap


@dataclass(frozen=True)
class ResArraySpec:
    name: str
    device: str            # kit device role, a fixed-width poly resistor
    strips: int            # active strips in series
    l: float               # body length of one strip, um
    dummies: int = 1       # dummy strips at each end
    body: str = "VSS"
    ring: bool = False     # a p+ guard ring on the body around the whole array


def _whole(name, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LayoutError(f"{name}: {key} must be a whole number of at least 1, not {value!r}")


def extracted_length(kit, l):
    """The l that Magic writes for a strip whose body is l um long."""
    # Magic counts each head up to its contact cut as body, so the model's l
    # is the drawn body plus two cut borders
    return round(l + 2 * kit.rule("poly_res_cut_border"), 6)


def _head(kit, drawing, device, x, w, band, end):
    """One contact head of a strip; end is the y where the body meets it."""
    x1 = snap(kit, x + w)
    if not device.head_layer:
        drawing.rect(device.contact_layer, x, band[0], x1, band[1])
        return

    # one row of cuts at a fixed distance from the body, inside a head of its
    # own layer, and li over the whole head
    drawing.rect(device.head_layer, x, band[0], x1, band[1])
    drawing.rect("li", x, band[0], x1, band[1])
    gap = kit.rule("poly_res_body_cut_space")
    cut = kit.rule("contact")
    inset = kit.rule("poly_contact_enclosure")
    if end == band[1]:
        cut_y0 = snap(kit, end - gap - cut)
    else:
        cut_y0 = snap(kit, end + gap)
    if cut_y0 < band[0] + inset - 1e-9 or cut_y0 + cut > band[1] - inset + 1e-9:
        raise LayoutError(f"{drawing.name}: a head of {band[1] - band[0]:g} um has no room "
                          "for its cuts")
    drawing.rect(device.contact_layer, snap(kit, x + inset), cut_y0, snap(kit, x1 - inset),
                 snap(kit, cut_y0 + cut))


def build(kit, spec):
    try:
        device = kit.device(spec.device)
    except KitError as error:
        raise LayoutError(f"{spec.name}: {error}") from None
    if device.kind != "res":
        raise LayoutError(f"{spec.name}: {spec.device} is a {device.kind} device, not a resistor")
    _whole(spec.name, "strips", spec.strips)
    _whole(spec.name, "dummies", spec.dummies)
    if not isinstance(spec.ring, bool):
        raise LayoutError(f"{spec.name}: ring must be true or false, not {spec.ring!r}")
    if isinstance(spec.l, bool) or not isinstance(spec.l, (int, float)) or not spec.l > 0:
        raise LayoutError(f"{spec.name}: l must be a length above 0 um, not {spec.l!r}")

    drawing = Drawing(kit, spec.name)
    drawing.nm(spec.l)
    w = device.w_min
    mosrow.check_size(kit, device, w, spec.l)
    cell = Cell(spec.name, drawing)
    body = spec.body

    head = kit.rule("poly_res_head")
    pitch = snap(kit, w + max(kit.rule("poly_res_space"), kit.rule("li_space")))
    tap_width = snap(kit, kit.rule("contact") + 2 * kit.rule("diff_contact_enclosure"))
    tap_gap = kit.rule("poly_res_diff_space")
    rail_width = 0.3
    pad = 0.3

    # rows: rail, lower heads, bodies, upper heads; a short head moves up so
    # that the m1 pad over it clears the rail
    y0 = snap(kit, max(rail_width + kit.rule("li_space"),
                       rail_width + kit.rule("m1_space") + pad - head / 2))
    body_y0 = snap(kit, y0 + head)
    body_y1 = snap(kit, body_y0 + spec.l)
    y1 = snap(kit, body_y1 + head)
    lower = (y0, body_y0)
    upper = (body_y1, y1)

    # columns: tap, dummies, actives, dummies, tap
    count = spec.strips + 2 * spec.dummies
    first = snap(kit, tap_width + tap_gap)
    columns = [snap(kit, first + index * pitch) for index in range(count)]
    right_tap = snap(kit, columns[-1] + w + tap_gap)
    right_x = snap(kit, right_tap + tap_width)

    for x in columns:
        _head(kit, drawing, device, x, w, lower, body_y0)
        drawing.rect(device.body_layer, x, body_y0, snap(kit, x + w), body_y1)
        _head(kit, drawing, device, x, w, upper, body_y1)

    # chain nets: strip j runs from node j to node j + 1, upward when j is even
    nodes = ["A"] + [f"{spec.name}_n{index}" for index in range(1, spec.strips)] + ["B"]
    actives = columns[spec.dummies:spec.dummies + spec.strips]
    ends = []
    for index in range(spec.strips):
        if index % 2 == 0:
            ends.append({"bottom": nodes[index], "top": nodes[index + 1]})
        else:
            ends.append({"top": nodes[index], "bottom": nodes[index + 1]})

    # head to head joins, each with a probe on the li between the strips
    for index in range(1, spec.strips):
        band = upper if index % 2 else lower
        left, right = actives[index - 1], actives[index]
        drawing.rect("li", left, band[0], snap(kit, right + w), band[1])
        cell.probes.append((nodes[index], "li", snap(kit, (left + w + right) / 2),
                            snap(kit, (band[0] + band[1]) / 2)))

    # A and B on m1 pads over their heads
    for net, index in (("A", 0), ("B", spec.strips - 1)):
        band = lower if ends[index]["bottom"] == net else upper
        xc = snap(kit, actives[index] + w / 2)
        yc = snap(kit, (band[0] + band[1]) / 2)
        wiring.via(drawing, "li", "m1", xc, yc)
        drawing.port(net, "m1", actives[index], snap(kit, yc - pad), snap(kit, actives[index] + w),
                     snap(kit, yc + pad))

    # substrate taps, down to the rail
    tap_li = []
    for tx0 in (0.0, right_tap):
        tx1 = snap(kit, tx0 + tap_width)
        tap_li.append(wiring.tap_strip(drawing, device, tx0, 0.0, tx1, y1))
        wiring.via(drawing, "li", "m1", snap(kit, (tx0 + tx1) / 2), snap(kit, rail_width / 2))
    drawing.port(body, "m1", 0.0, 0.0, right_x, rail_width)

    # dummy heads out to the taps
    left_li, right_li = tap_li[0].x0 / 1000, tap_li[1].x1 / 1000
    inner_left = snap(kit, columns[spec.dummies - 1] + w)
    inner_right = columns[-spec.dummies]
    for band in (lower, upper):
        drawing.rect("li", left_li, band[0], inner_left, band[1])
        drawing.rect("li", inner_right, band[0], right_li, band[1])

    # one device per strip, left to right, ends as Magic orders them
    l = extracted_length(kit, spec.l)
    for index in range(count):
        active = index - spec.dummies
        if 0 <= active < spec.strips:
            strip = ends[active]
            cell.add(device.model, (strip["top"], strip["bottom"], body), w=w, l=l)
        else:
            cell.add(device.model, (body, body, body), w=w, l=l)

    if spec.ring:
        guardring.add_ring(cell, "ptap", body)
    return cell


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("device", "strips", "l"), ("dummies", "ring"))
    return build(kit, ResArraySpec(
        name=name, device=table["device"], strips=table["strips"], l=table["l"],
        dummies=table.get("dummies", 1), ring=table.get("ring", False)))
