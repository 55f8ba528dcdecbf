"""Implant layers that Magic leaves out of a resistor in the GDS it writes.

A kit module that needs the step names the layers in RESISTOR_MARKS: the
resistor body, the implant Magic does write over it, the diffusion that
implant must stay clear of, and the layers to add.  Each implant polygon over
a body is copied onto every added layer, so the added layers are identical to
it, as the kit's resistor recognition expects.
"""

import importlib
from pathlib import Path

import klayout.db as db


class GdsError(RuntimeError):
    pass


def marks(kit):
    """The kit's RESISTOR_MARKS, or None for a kit whose GDS needs nothing added."""
    module = importlib.import_module(f"hawkwake.kit.{kit.name}")
    return getattr(module, "RESISTOR_MARKS", None)


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def apply(kit, gds, name):
    """Add the kit's resistor layers to cell name of a GDS file, in place.

    Returns the number of implant polygons copied; a kit without marks leaves
    the file untouched.
    """
    found = marks(kit)
    if not found:
        return 0
    gds = Path(gds)
    if not gds.is_file():
        raise GdsError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GdsError(f"{gds}: {error}") from None
    if not layout.has_cell(name):
        raise GdsError(f"no cell {name} in {gds}")
    cell = layout.cell(name)

    bodies = _region(layout, cell, found["body"])
    if bodies.is_empty():
        return 0
    implant = _region(layout, cell, found["implant"]).merged()
    over = implant.interacting(bodies)
    bare = bodies - over
    if not bare.is_empty():
        box = bare.bbox()
        raise GdsError(f"{name}: a resistor body at ({box.left * layout.dbu:g}, "
                       f"{box.bottom * layout.dbu:g}) has no implant over it")

    # an implant joined to a tap's would carry the added layers onto the tap
    taps = _region(layout, cell, found["clear_of"])
    joined = over & taps
    if not joined.is_empty():
        box = joined.bbox()
        raise GdsError(f"{name}: the implant over a resistor reaches diffusion at "
                       f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g})")

    for layer in found["add"]:
        cell.shapes(layout.layer(*layer)).insert(over)
    layout.write(str(gds))
    return over.count()
