"""Netlist a schematic with xschem and join it with the kit's primitive subcircuits.

    python -m hawkwake.netlist KIT [--schematic design/wakeosc.sch] [--ports VDD,VSS,CLK]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SYMBOLS = Path("design/symbols")
PORTS = ("VDD", "VSS", "CLK")
# ngspice drops blanks around = and joins + lines, so m = 2 and +m=2 are multipliers too
MULTIPLIER = re.compile(r"(?:^|[\s+])m\s*=", re.IGNORECASE)


class NetlistError(Exception):
    pass


def _devices():
    found = shutil.which("xschem")
    if found is None:
        raise NetlistError("xschem is not on the PATH")
    return Path(found).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"


def xschem(schematic, symbols=SYMBOLS, timeout=120):
    """The flat SPICE netlist that xschem writes for a schematic, top as a subcircuit."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise NetlistError(f"no schematic at {schematic}")
    library = f"{Path(symbols).resolve()}:{_devices()}"
    with tempfile.TemporaryDirectory(prefix="xschem") as folder:
        home = Path(folder) / "home"
        (home / ".xschem").mkdir(parents=True)
        # several netlisters may run at once; undo to disk would share one folder
        settings = (f"set XSCHEM_LIBRARY_PATH {{{library}}}; set top_is_subckt 1; "
                    "set undo_type memory")
        command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--tcl", settings,
                   "-o", folder, "-N", "netlist.spice", str(schematic.resolve())]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                 env={**os.environ, "HOME": str(home)})
        except subprocess.TimeoutExpired:
            raise NetlistError(f"xschem did not finish {schematic} in {timeout} s") from None
        output = Path(folder) / "netlist.spice"
        log = (run.stdout + run.stderr).strip()
        if run.returncode != 0 or not output.is_file():
            raise NetlistError(f"xschem failed on {schematic}: {log[-2000:]}")
        for word in ("error", "not found", "cannot"):
            for line in log.splitlines():
                if word in line.lower():
                    raise NetlistError(f"xschem on {schematic}: {line.strip()}")
        return output.read_text()


def parse(text, name, ports=PORTS):
    """The instance lines of the top subcircuit, as (instance, nets, cell).

    Only subcircuit instances are taken: any other element, a parameter on an
    instance or a second subcircuit is refused.
    """
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt "):
        raise NetlistError(f"{name}: the netlist does not open a subcircuit")
    header = lines[0].split()
    if header[1] != name:
        raise NetlistError(f"{name}: the netlist opens subcircuit {header[1]}")
    if tuple(header[2:]) != tuple(ports):
        raise NetlistError(f"{name}: ports {' '.join(header[2:])}, not {' '.join(ports)}")
    if lines[-1].lower() != ".ends":
        raise NetlistError(f"{name}: the subcircuit is not closed by .ends")
    instances = []
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise NetlistError(f"{name}: {line!r} is not an instance of a primitive cell")
        if any("=" in word for word in words):
            raise NetlistError(f"{name}: {line!r} carries a parameter")
        if len(words) < 3:
            raise NetlistError(f"{name}: {line!r} has no nets")
        instances.append((words[0], tuple(words[1:-1]), words[-1]))
    if not instances:
        raise NetlistError(f"{name}: no instances")
    return instances


def _cell_ports(text, cell, path):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise NetlistError(f"{path} holds no subcircuit {cell}")


def join(text, cells_folder, name="wakeosc", ports=PORTS, title=""):
    """The netlist of `name` with every primitive subcircuit it uses ahead of it."""
    instances = parse(text, name, ports)
    used, parts = [], []
    for instance, nets, cell in instances:
        path = Path(cells_folder) / f"{cell}.spice"
        if not path.is_file():
            raise NetlistError(f"{instance}: no subcircuit file {path}")
        body = path.read_text()
        cell_ports = _cell_ports(body, cell, path)
        if len(cell_ports) != len(nets):
            raise NetlistError(f"{instance}: {len(nets)} nets on {cell}, which has "
                               f"{len(cell_ports)} ports")
        if cell not in used:
            used.append(cell)
            parts.append(body.rstrip("\n"))
    for cell, body in zip(used, parts):
        for line in body.splitlines():
            if MULTIPLIER.search(line):
                raise NetlistError(f"{cell} carries a multiplier (m=): {line!r}")
    top = [f".subckt {name} {' '.join(ports)}"]
    top += [f"{instance} {' '.join(nets)} {cell}" for instance, nets, cell in instances]
    top.append(f".ends {name}")
    head = [f"* {title}"] if title else []
    return "\n".join(head + parts + top) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.netlist")
    parser.add_argument("kit")
    parser.add_argument("--schematic", default="design/wakeosc.sch")
    parser.add_argument("--ports", default=",".join(PORTS))
    parser.add_argument("--out", help="default build/KIT/spice/NAME.spice")
    args = parser.parse_args(argv)
    schematic = Path(args.schematic)
    name = schematic.stem
    cells = Path("build") / args.kit / "spice"
    out = Path(args.out) if args.out else cells / f"{name}.spice"
    try:
        text = join(xschem(schematic), cells, name, tuple(args.ports.split(",")),
                    f"{name}: {schematic} netlisted by xschem and joined with the "
                    f"{args.kit} primitive subcircuits by python -m hawkwake.netlist")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out}")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
