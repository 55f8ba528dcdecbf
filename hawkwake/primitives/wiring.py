"""Contacts, via stacks and tap strips shared by the primitives."""

from hawkwake.primitives.mosrow import snap

# cut layer, cut size, size of Magic's contact, enclosure of the cut by each pad
_STEPS = {
    ("li", "m1"): ("mcon", "mcon", "mcon_drawn",
                 ("li", "li_mcon_enclosure"), ("m1", "m1_mcon_enclosure")),
    ("m1", "m2"): ("via1", "via1", "via1_drawn",
                   ("m1", "m1_via1_enclosure"), ("m2", "m2_via1_enclosure")),
    ("m2", "m3"): ("via2", "via2", "via2_drawn",
                   ("m2", "m2_via2_enclosure"), ("m3", "m3_via2_enclosure")),
}
_ORDER = ("li", "m1", "m2", "m3")


def _rule(kit, value):
    return kit.rule(value) if isinstance(value, str) else value


def via(drawing, lower, upper, x, y):
    """A single cut from lower to upper centred at (x, y), with both pads."""
    kit = drawing.kit
    try:
        cut, cut_rule, drawn_rule, (low_layer, low_enc), (up_layer, up_enc) = _STEPS[(lower, upper)]
    except KeyError:
        raise ValueError(f"no via from {lower} to {upper}") from None
    size = kit.rule(cut_rule)
    for layer, enc in ((low_layer, _rule(kit, low_enc)), (up_layer, _rule(kit, up_enc))):
        # the one-direction enclosure is taken on every side
        half = size / 2 + enc
        drawing.rect(layer, snap(kit, x - half), snap(kit, y - half),
                     snap(kit, x + half), snap(kit, y + half))
    half = kit.rule(drawn_rule) / 2
    return drawing.rect(cut, snap(kit, x - half), snap(kit, y - half),
                        snap(kit, x + half), snap(kit, y + half))


def stack(drawing, lower, upper, x, y):
    """Cuts from lower up to upper, stacked at (x, y)."""
    start, stop = _ORDER.index(lower), _ORDER.index(upper)
    if stop <= start:
        raise ValueError(f"no stack from {lower} up to {upper}")
    for index in range(start, stop):
        via(drawing, _ORDER[index], _ORDER[index + 1], x, y)


def poly_contact(drawing, x, y):
    """A poly contact centred at (x, y) with its poly and li pads."""
    kit = drawing.kit
    half = kit.rule("contact") / 2
    x0, y0 = snap(kit, x - half), snap(kit, y - half)
    x1, y1 = snap(kit, x0 + kit.rule("contact")), snap(kit, y0 + kit.rule("contact"))
    enc = kit.rule("poly_contact_enclosure")
    drawing.rect("poly", snap(kit, x0 - enc), snap(kit, y0 - enc),
                 snap(kit, x1 + enc), snap(kit, y1 + enc))
    over = kit.rule("li_contact_enclosure")
    drawing.rect("li", x0, snap(kit, y0 - over), x1, snap(kit, y1 + over))
    drawing.rect("poly_contact", x0, y0, x1, y1)


def tap_strip(drawing, device, x0, y0, x1, y1):
    """A tap strip for the device's body, contacted along its length under li."""
    kit = drawing.kit
    drawing.rect(device.tap_layer, x0, y0, x1, y1)
    over = kit.rule("li_contact_enclosure")
    contact = kit.rule("contact")
    if y1 - y0 > x1 - x0:
        cx0 = snap(kit, (x0 + x1) / 2 - contact / 2)
        cx1 = snap(kit, cx0 + contact)
        end = kit.rule("tap_contact_enclosure")
        cy0, cy1 = snap(kit, y0 + end), snap(kit, y1 - end)
        drawing.rect(device.tap_contact_layer, cx0, cy0, cx1, cy1)
        return drawing.rect("li", cx0, snap(kit, cy0 - over), cx1, snap(kit, cy1 + over))
    cy0 = snap(kit, (y0 + y1) / 2 - contact / 2)
    cy1 = snap(kit, cy0 + contact)
    end = kit.rule("tap_contact_enclosure")
    cx0, cx1 = snap(kit, x0 + end), snap(kit, x1 - end)
    drawing.rect(device.tap_contact_layer, cx0, cy0, cx1, cy1)
    return drawing.rect("li", snap(kit, cx0 - over), cy0, snap(kit, cx1 + over), cy1)
