"""Write every primitive cell of a kit: Magic Tcl, layout and subcircuit.

    python -m hawkwake.build KIT [--cells TABLE] [--out build/KIT]
"""

import argparse
import sys
import tomllib
from pathlib import Path

from hawkwake import magicrun
from hawkwake.kit import KitError, load
from hawkwake.primitives import caparray, devicerow, guardring, mirror, pair, resarray
from hawkwake.primitives.magic import LayoutError

BUILDERS = {
    "mirror": mirror.from_table,
    "resarray": resarray.from_table,
    "caparray": caparray.from_table,
    "pair": pair.from_table,
    "devicerow": devicerow.from_table,
    "guardring": guardring.from_table,
}


def read_cells(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise LayoutError(f"no cell table at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise LayoutError(f"{path}: no [cell.NAME] tables")
    return cells


def cells(kit, table):
    built = []
    for name, entry in table.items():
        primitive = entry.get("primitive")
        if primitive not in BUILDERS:
            raise LayoutError(f"{name}: unknown primitive {primitive!r}")
        built.append(BUILDERS[primitive](kit, name, entry))
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.build")
    parser.add_argument("kit")
    parser.add_argument("--cells", help="cell table, default design/KIT/sizes.toml")
    parser.add_argument("--out", help="output folder, default build/KIT")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        table = read_cells(args.cells or f"design/{args.kit}/sizes.toml")
        out = Path(args.out or f"build/{args.kit}")
        for folder in ("tcl", "spice", "layout"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        for cell in cells(kit, table):
            (out / "tcl" / f"{cell.name}.tcl").write_text(cell.drawing.tcl())
            (out / "spice" / f"{cell.name}.spice").write_text(
                f"* {cell.name}: written by hawkwake.build from the drawn geometry\n"
                + cell.subckt())
            magicrun.write(kit, cell, out / "layout")
            print(f"built {cell.name}")
    except (KitError, LayoutError, magicrun.MagicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
