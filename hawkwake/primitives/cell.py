"""A primitive's view: its drawing and the subcircuit written from it."""

from dataclasses import dataclass, field

from hawkwake.primitives.magic import LayoutError


@dataclass
class Instance:
    name: str
    model: str
    nets: tuple
    params: dict


@dataclass
class Cell:
    name: str
    drawing: object
    instances: list = field(default_factory=list)
    # inner nets with a point on their diffusion, for the extraction test
    probes: list = field(default_factory=list)
    # active fingers as drawn, (net, x, y) at the diffusion centre in um
    fingers: list = field(default_factory=list)

    @property
    def ports(self):
        return [port.name for port in self.drawing.ports]

    def add(self, model, nets, **params):
        name = f"X{len(self.instances)}"
        self.instances.append(Instance(name, model, tuple(nets), params))

    def subckt(self):
        if not self.instances:
            raise LayoutError(f"{self.name}: no devices")
        kit = self.drawing.kit
        names, units = kit.parameter_names, kit.parameter_units
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for inst in self.instances:
            params = " ".join(f"{names.get(key, key)}={_number(value)}{units.get(key, '')}"
                              for key, value in inst.params.items())
            lines.append(f"{inst.name} {' '.join(inst.nets)} {inst.model} {params}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def check_table(name, table, required, optional=()):
    """Refuse a sizes-file table with unknown or missing keys."""
    unknown = set(table) - set(required) - set(optional) - {"primitive"}
    if unknown:
        raise LayoutError(f"{name}: unknown keys {', '.join(sorted(unknown))}")
    missing = set(required) - set(table)
    if missing:
        raise LayoutError(f"{name}: missing keys {', '.join(sorted(missing))}")


def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"
