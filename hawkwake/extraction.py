"""Compare a primitive's own subcircuit with Magic's extraction of its layout."""

import re
import shlex
from dataclasses import dataclass


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    model: str
    nets: tuple
    params: dict


_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse(text, cell):
    """Devices of subcircuit cell in a SPICE netlist, with + lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found, ports = [], False, False, []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head[0] not in "xrcm":
            raise NetlistError(f"unexpected line in {cell}: {line}")
        positional = [w for w in words[1:] if "=" not in w]
        params = {}
        for word in words[1:]:
            if "=" not in word:
                continue
            key, value = word.split("=", 1)
            if not _NUMBER.match(value):
                raise NetlistError(f"{cell}: {key}={value} is not a number in: {line}")
            params[key.lower()] = float(value)
        if len(positional) < 3:
            raise NetlistError(f"{cell}: too few terminals in: {line}")
        devices.append(Device(positional[-1], tuple(positional[:-1]), params))
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    # a bare guard ring is one net: one port and no device
    if not devices and len(ports) != 1:
        raise NetlistError(f"subcircuit {cell} has no devices")
    return devices


def ext_widths(text):
    """Width of every resistor in a Magic .ext file, keyed by model and its two end nets.

    ext2spice writes no w for a kit resistor of fixed width, so the width is
    read from the lengths of the resistor's two terminal edges in the .ext
    file.  An end shorted to the other is written as one edge of twice the
    length, so the width is half their sum.
    """
    scale = re.search(r"^scale \S+ \S+ (\S+)$", text, re.M)
    if scale is None:
        raise NetlistError("no scale line in the .ext file")
    # magic 8.3 writes lengths in units of lscale / 1e8 um (5 nm on sky130A)
    unit = float(scale[1]) * 1e-8
    widths = {}
    for line in text.splitlines():
        if not line.startswith("device rsubckt ") and not line.startswith("device resistor "):
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise NetlistError(f"unreadable .ext line: {line}") from None
        model = words[2]
        rest = [word for word in words[7:] if "=" not in word]
        # substrate, then (net, edge length, attributes) for the body and both ends
        if len(rest) < 10 or (len(rest) - 1) % 3:
            raise NetlistError(f"unexpected terminal list in .ext line: {line}")
        ends = rest[-6:]
        try:
            edges = [int(ends[1]), int(ends[4])]
        except ValueError:
            raise NetlistError(f"edge length is not a whole number in: {line}") from None
        key = (model, tuple(sorted((ends[0], ends[3]))))
        widths.setdefault(key, []).append(round(sum(edges) / 2 * unit, 6))
    return widths


def fill_widths(devices, widths):
    """Give every extracted resistor without a w the width read from the .ext file.

    A resistor that the netlist already gives a w still takes its .ext entry,
    so that every entry is accounted for.
    """
    remaining = {key: list(values) for key, values in widths.items()}
    for dev in devices:
        if len(dev.nets) != 3:
            continue
        key = (dev.model, tuple(sorted(dev.nets[:2])))
        if not remaining.get(key):
            if "w" in dev.params:
                continue
            raise NetlistError(f"no .ext width for {dev.model} on {dev.nets[:2]}")
        width = remaining[key].pop()
        dev.params.setdefault("w", width)
    left = [key for key, values in remaining.items() if values]
    if left:
        raise NetlistError(f"resistors in the .ext file but not in the netlist: {left}")
    return devices


def _mos_groups(devices):
    """Parallel MOS fingers joined, with area and perimeter summed per net."""
    groups = {}
    for dev in devices:
        drain, gate, source, body = dev.nets
        key = (dev.model, gate, body, tuple(sorted((drain, source))), round(dev.params["l"], 4))
        group = groups.setdefault(key, {"nf": 0, "w": 0.0, "area": {}, "perim": {}})
        group["nf"] += int(dev.params.get("nf", 1))
        group["w"] += dev.params["w"]
        for net, area, perim in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + dev.params.get(area, 0.0)
            group["perim"][net] = group["perim"].get(net, 0.0) + dev.params.get(perim, 0.0)
    return groups


def _passive_groups(devices):
    groups = {}
    for dev in devices:
        # a capacitor keeps its plate order; a resistor's two ends are alike
        nets = dev.nets if len(dev.nets) == 2 else tuple(sorted(dev.nets[:2])) + dev.nets[2:]
        key = (dev.model, nets)
        groups.setdefault(key, []).append(
            tuple(round(dev.params.get(name, 0.0), 6) for name in ("w", "l")))
    return {key: sorted(values) for key, values in groups.items()}


def _close(a, b, tolerance):
    return abs(a - b) <= tolerance * max(abs(a), abs(b), 1e-12)


def compare(own, extracted, tolerance=0.01):
    """Differences between two device lists, as readable lines; empty when they agree.

    MOS devices are matched by model, gate, body, the pair of channel nets and
    l.  nf and w are compared for all; area and perimeter per channel net only
    where the two channel nets differ, because Magic writes the whole net's
    diffusion on one side of a device whose source and drain are one net.
    """
    problems = []
    for label, devices in (("written", own), ("extracted", extracted)):
        for dev in devices:
            if "m" in dev.params or "mult" in dev.params:
                problems.append(f"{label} {dev.model} on {dev.nets} carries a multiplier")
    own_mos = _mos_groups([d for d in own if len(d.nets) == 4])
    ext_mos = _mos_groups([d for d in extracted if len(d.nets) == 4])
    for key in sorted(set(own_mos) | set(ext_mos)):
        if key not in ext_mos:
            problems.append(f"not extracted: {key}")
            continue
        if key not in own_mos:
            problems.append(f"extracted but not written: {key}")
            continue
        mine, theirs = own_mos[key], ext_mos[key]
        if mine["nf"] != theirs["nf"]:
            problems.append(f"{key}: nf {mine['nf']} written, {theirs['nf']} extracted")
        if not _close(mine["w"], theirs["w"], tolerance):
            problems.append(f"{key}: w {mine['w']:.4g} written, {theirs['w']:.4g} extracted")
        if key[3][0] == key[3][1]:
            continue
        for kind in ("area", "perim"):
            for net in key[3]:
                a, b = mine[kind][net], theirs[kind][net]
                if not _close(a, b, tolerance):
                    problems.append(f"{key}: {kind} on {net} {a:.4g} written, {b:.4g} extracted")
    own_rc = _passive_groups([d for d in own if len(d.nets) != 4])
    ext_rc = _passive_groups([d for d in extracted if len(d.nets) != 4])
    for key in sorted(set(own_rc) | set(ext_rc)):
        mine, theirs = own_rc.get(key, []), ext_rc.get(key, [])
        if len(mine) != len(theirs):
            problems.append(f"{key}: {len(mine)} written, {len(theirs)} extracted")
            continue
        for a, b in zip(mine, theirs):
            if not all(_close(x, y, tolerance) for x, y in zip(a, b)):
                problems.append(f"{key}: w, l {a} written, {b} extracted")
    return problems
