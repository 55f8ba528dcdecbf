import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


KITS = ("sky130", "sg13g2")


@dataclass(frozen=True)
class Device:
    model: str
    kind: str                       # mos, res or cap
    l_min: float
    l_max: float
    w_min: float
    w_max: float
    polarity: str = ""
    gate_layer: str = ""
    diff_layer: str = ""
    contact_layer: str = ""
    tap_layer: str = ""
    tap_contact_layer: str = ""
    well_layer: str | None = None
    body_layer: str = ""
    # resistor: the layer of each head around its cuts, where the contact
    # layer covers only the cuts and not the whole head
    head_layer: str = ""
    # capacitor: bottom plate metal, the metal over the top plate's contact,
    # and the via between the two beside the body
    plate_layer: str = ""
    top_layer: str = ""
    plate_via_layer: str = ""
    cox: float = 0.0                # gate capacitance, F/um2
    drain_cap: float = 0.0          # junction and overlap capacitance, F per um of width


@dataclass(frozen=True)
class Kit:
    name: str
    tech: str
    vdd: float
    grid_nm: int
    layers: dict
    port_layers: tuple
    paint_last: tuple
    rules: dict
    devices: dict
    magicrc: object
    model_library: object
    corners: dict = field(default_factory=dict)
    # label layers that Magic leaves out of the GDS: (layer, datatype) the build writes them on
    gds_texts: dict = field(default_factory=dict)
    # device parameters of an own subcircuit: the kit's names and unit suffixes
    parameter_names: dict = field(default_factory=dict)
    parameter_units: dict = field(default_factory=dict)
    # simulation: header(), setup(), instance() and mismatch(), see kit modules
    spice: object = None

    def layer(self, key):
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{key}'") from None

    def rule(self, key):
        try:
            return self.rules[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{key}'") from None

    def device(self, key):
        try:
            return self.devices[key]
        except KeyError:
            raise KitError(f"kit {self.name} has no device '{key}'") from None


def pdk_root(tech):
    """The installed kit's folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / tech


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', expected one of {', '.join(KITS)}")
    return importlib.import_module(f"hawkwake.kit.{name}").kit()
