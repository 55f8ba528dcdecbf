"""Guard ring: a closed ring of tap diffusion around a finished cell.

A p+ ring on the substrate rings nMOS devices and poly resistors; an n+ ring
rings pMOS devices inside an n-well that covers the ring and everything in
it.  The ring is one tap wide, contacted along every side at the contact
pitch, and covered by local interconnect and metal 1 over its whole length.
"""

from dataclasses import dataclass, field

from hawkwake.primitives.cell import Cell, check_table
from hawkwake.primitives.magic import Drawing, LayoutError
from hawkwake.primitives.mosrow import snap

KINDS = ("ptap", "ntap")

# clearance from the cell's shapes to the ring, by layer of the ring
_TAP_CLEARANCE = (
    (("ndiff", "pdiff", "ptap", "ntap", "hv_ndiff", "hv_ptap"), "diff_space"),
    (("poly", "nmos_gate", "pmos_gate", "pmos_lvt_gate", "hv_nmos_gate"), "poly_diff_space"),
    (("poly_contact",), "poly_contact_diff_space"),
    (("poly_res_2k", "poly_res_300", "poly_res_contact"), "poly_res_diff_space"),
)
_METAL_CLEARANCE = (
    (("li",), "li_space"),
    (("m1",), "m1_space"),
    (("mcon",), "mcon_space"),
)


@dataclass
class MarkedDrawing(Drawing):
    """A drawing that also labels every ringed device for the guard-ring rule.

    Each ringed device gets a label with the ring's net on its body: the
    n-well under a pMOS device, or a patch of pwell under an nMOS gate or a
    resistor body.  Magic writes these as the well and substrate text layers
    of the GDS (64/5 and 64/59), which carry no geometry, so DRC never sees
    them.  Extraction reads them as names of the body node, and the ring
    already ties that body to the same net, so no net changes.
    """

    markers: list = field(default_factory=list)

    def tcl(self, labels=()):
        return super().tcl(labels=tuple(self.markers) + tuple(labels))


class RingCell(Cell):
    """A cell that may hold no device, such as a bare ring."""

    def subckt(self):
        if self.instances:
            return super().subckt()
        return f".subckt {self.name} {' '.join(self.ports)}\n.ends {self.name}\n"


@dataclass(frozen=True)
class GuardRingSpec:
    name: str
    kind: str              # ptap or ntap
    net: str
    width: float           # inner opening along x, um
    height: float          # inner opening along y, um


def ring_width(kit):
    return snap(kit, kit.rule("contact") + 2 * kit.rule("diff_contact_enclosure"))


def _mark(cell):
    """Swap in a drawing that carries markers; it shares the rect and port lists."""
    drawing = cell.drawing
    if not isinstance(drawing, MarkedDrawing):
        drawing = MarkedDrawing(drawing.kit, drawing.name, drawing.rects, drawing.ports)
        cell.drawing = drawing
    return drawing


def _overlaps(a, b):
    return a.x0 < b[2] and b[0] < a.x1 and a.y0 < b[3] and b[1] < a.y1


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _device_layers(kit, kind):
    """Body layers of the devices a ring of this kind may enclose, and of those it may not."""
    allowed, refused = set(), set()
    for device in kit.devices.values():
        if device.kind == "mos":
            fits = (device.polarity == "p") == (kind == "ntap")
            (allowed if fits else refused).add(device.gate_layer)
        elif device.kind == "res":
            (allowed if kind == "ptap" else refused).add(device.body_layer)
    return allowed, refused


def _inner_box(drawing, kind, contents, box_nm):
    """The ring's opening in nm: each layer's extent plus its spacing to the ring."""
    kit = drawing.kit
    rules = _TAP_CLEARANCE + _METAL_CLEARANCE
    if kind == "ptap":
        rules += ((("nwell",), "nwell_ptap_space"),)
    boxes = [box_nm]
    for layers, rule in rules:
        found = [r for r in contents if r.layer in layers]
        if found:
            extent = _union([(r.x0, r.y0, r.x1, r.y1) for r in found])
            boxes.append(_grow(extent, drawing.nm(kit.rule(rule))))
    grid = kit.grid_nm
    x0, y0, x1, y1 = _union(boxes)
    return (x0 // grid * grid, y0 // grid * grid, -(-x1 // grid) * grid, -(-y1 // grid) * grid)


def _spread(start, stop, size, pitch, grid):
    """Positions of cuts of `size` at `pitch` that fit in start..stop, centred, in nm."""
    if stop - start < size:
        return []
    count = (stop - start - size) // pitch + 1
    used = size + (count - 1) * pitch
    first = start + (stop - start - used) // 2 // grid * grid
    return [first + index * pitch for index in range(count)]


def _cuts(drawing, layer, outer, width, size, space, end):
    """Square cuts along the four sides of a ring of the given outer box, in nm."""
    grid = drawing.kit.grid_nm
    x0, y0, x1, y1 = outer
    across = (width - size) // 2
    pitch = size + space
    # the side runs stop one cut and one space short of the cross runs
    for x in _spread(x0 + end, x1 - end, size, pitch, grid):
        for y in (y0 + across, y1 - across - size):
            drawing.rect(layer, x / 1000, y / 1000, (x + size) / 1000, (y + size) / 1000)
    side = across + size + space
    for y in _spread(y0 + side, y1 - side, size, pitch, grid):
        for x in (x0 + across, x1 - across - size):
            drawing.rect(layer, x / 1000, y / 1000, (x + size) / 1000, (y + size) / 1000)


def _bands(drawing, layer, outer, width, port=None):
    """A closed ring of four rectangles; the bottom one is labelled when port is given."""
    x0, y0, x1, y1 = (v / 1000 for v in outer)
    w = width / 1000
    if port:
        drawing.port(port, layer, x0, y0, x1, y0 + w)
    else:
        drawing.rect(layer, x0, y0, x1, y0 + w)
    drawing.rect(layer, x0, y1 - w, x1, y1)
    drawing.rect(layer, x0, y0 + w, x0 + w, y1 - w)
    drawing.rect(layer, x1 - w, y0 + w, x1, y1 - w)


def _join(drawing, port, inner):
    """An m1 bridge from a port's rectangle out to the ring, on the shortest clear side."""
    kit = drawing.kit
    rect = port.rect
    space = drawing.nm(kit.rule("m1_space"))
    x0, y0, x1, y1 = inner
    bridges = [(rect.y0 - y0, (rect.x0, y0, rect.x1, rect.y0)),
               (y1 - rect.y1, (rect.x0, rect.y1, rect.x1, y1)),
               (rect.x0 - x0, (x0, rect.y0, rect.x0, rect.y1)),
               (x1 - rect.x1, (rect.x1, rect.y0, x1, rect.y1))]
    touching = [r for r in drawing.rects if r.layer == "m1" and _overlaps(r, _grow(
        (rect.x0, rect.y0, rect.x1, rect.y1), 1))]
    others = [r for r in drawing.rects if r.layer == "m1" and r not in touching]
    for length, bridge in sorted(bridges, key=lambda item: item[0]):
        if any(_overlaps(r, _grow(bridge, space)) for r in others):
            continue
        if length > 0:
            drawing.rect("m1", *(v / 1000 for v in bridge))
        return
    raise LayoutError(f"{drawing.name}: no clear m1 path from port {port.name} to its ring")


def add_ring(cell, kind, net, box=None):
    """Ring the cell's drawn shapes, or those within box (um), with a tap ring on net.

    The ring taps the substrate (ptap) or the n-well (ntap), so net must be
    the net of that body.  Every device inside is marked for the guard-ring
    rule.  When net is a port of the cell on m1, the port's metal is joined
    to the ring; otherwise the ring's metal becomes a new port.  Returns the
    ring's outer box in um.
    """
    drawing = cell.drawing
    kit = drawing.kit
    if kind not in KINDS:
        raise LayoutError(f"{cell.name}: ring kind must be one of {', '.join(KINDS)}, not {kind!r}")
    if not isinstance(net, str) or not net:
        raise LayoutError(f"{cell.name}: a ring needs a net name, not {net!r}")
    if box is None:
        box_nm = drawing.bbox()
        contents = list(drawing.rects)
    else:
        box_nm = tuple(drawing.nm(v) for v in box)
        if box_nm[2] <= box_nm[0] or box_nm[3] <= box_nm[1]:
            raise LayoutError(f"{cell.name}: empty ring box {box}")
        contents = [r for r in drawing.rects if _overlaps(r, box_nm)]

    allowed, refused = _device_layers(kit, kind)
    wrong = [r for r in contents if r.layer in refused]
    if wrong:
        raise LayoutError(f"{cell.name}: a {kind} ring cannot enclose {wrong[0].layer}")

    inner = _inner_box(drawing, kind, contents, box_nm)
    width = drawing.nm(ring_width(kit))
    outer = _grow(inner, width)
    well = drawing.nm(kit.rule("nwell_ntap_enclosure")) if kind == "ntap" else 0
    reach = _grow(outer, max(well, drawing.nm(kit.rule("poly_res_diff_space"))))
    crossing = [r for r in drawing.rects if r not in contents and _overlaps(r, reach)]
    if crossing:
        r = crossing[0]
        raise LayoutError(f"{cell.name}: {r.layer} at ({r.x0 / 1000}, {r.y0 / 1000}) "
                          "is too close to the ring")
    existing = next((port for port in drawing.ports if port.name == net), None)
    if existing is not None and existing.rect.layer != "m1":
        raise LayoutError(f"{cell.name}: port {net} is on {existing.rect.layer}; "
                          "a ring joins only an m1 port")

    # tap, contacts, li, mcons and m1, all closed rings of one width
    drawing = _mark(cell)
    _bands(drawing, kind, outer, width)
    _cuts(drawing, f"{kind}_contact", outer, width, drawing.nm(kit.rule("contact")),
          drawing.nm(kit.rule("contact_space")), drawing.nm(kit.rule("tap_contact_enclosure")))
    _bands(drawing, "li", outer, width)
    _cuts(drawing, "mcon", outer, width, drawing.nm(kit.rule("mcon_drawn")),
          drawing.nm(kit.rule("mcon_space")), drawing.nm(kit.rule("m1_mcon_enclosure")))
    if existing is None:
        _bands(drawing, "m1", outer, width, port=net)
    else:
        _join(drawing, existing, inner)
        _bands(drawing, "m1", outer, width)
    if kind == "ntap":
        drawing.rect("nwell", *(v / 1000 for v in _grow(outer, well)))

    # one marker per gate or resistor body
    seen = {(x, y) for _, _, x, y in drawing.markers}
    label_layer = "nwell" if kind == "ntap" else "pwell"
    for r in [r for r in contents if r.layer in allowed]:
        x, y = snap(kit, (r.x0 + r.x1) / 2000), snap(kit, (r.y0 + r.y1) / 2000)
        if (x, y) in seen:
            continue
        seen.add((x, y))
        if kind == "ptap":
            drawing.rect("pwell", r.x0 / 1000, r.y0 / 1000, r.x1 / 1000, r.y1 / 1000)
        drawing.markers.append((net, label_layer, x, y))
    return tuple(v / 1000 for v in outer)


def build(kit, spec):
    if spec.kind not in KINDS:
        raise LayoutError(f"{spec.name}: kind must be one of {', '.join(KINDS)}, not {spec.kind!r}")
    for key in ("width", "height"):
        value = getattr(spec, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"{spec.name}: {key} must be a length above 0 um, not {value!r}")
    drawing = Drawing(kit, spec.name)
    drawing.nm(spec.width)
    drawing.nm(spec.height)
    cell = RingCell(spec.name, drawing)
    add_ring(cell, spec.kind, spec.net, box=(0.0, 0.0, spec.width, spec.height))
    return cell


def from_table(kit, name, table):
    """Build from a table of the sizes file."""
    check_table(name, table, ("kind", "net", "width", "height"))
    return build(kit, GuardRingSpec(name=name, kind=table["kind"], net=table["net"],
                                    width=table["width"], height=table["height"]))
