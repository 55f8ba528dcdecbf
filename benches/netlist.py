"""Netlist the xschem testbenches of benches/ into the plain ngspice decks beside them."""

import argparse
import difflib
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
BENCHES = ("osc", "line", "temp", "startup")


class NetlistError(RuntimeError):
    pass


def netlist(name):
    """The deck of one testbench, with a title line in place of xschem's path line."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    with tempfile.TemporaryDirectory() as scratch:
        # xschem needs ~/.xschem, and several at once share nothing but an undo
        # folder, so each run gets its own home and keeps undo in memory
        home = Path(scratch, "home")
        (home / ".xschem").mkdir(parents=True)
        result = subprocess.run(
            [xschem, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", scratch,
             "-N", f"{name}.spice", str(FOLDER / f"{name}.sch")],
            cwd=FOLDER, env={"HOME": str(home), "PATH": "/usr/bin:/bin:" + str(Path(xschem).parent)},
            capture_output=True, text=True, timeout=120)
        path = Path(scratch, f"{name}.spice")
        if result.returncode != 0 or not path.exists():
            raise NetlistError(f"xschem failed on {name}.sch:\n{result.stdout}{result.stderr}")
        lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("** sch_path:"):
        raise NetlistError(f"{name}: xschem wrote no path line")
    missing = [line for line in lines if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{name}: {missing[0]}")
    title = f"* {name} bench of wakeosc, netlisted from benches/{name}.sch by python3 benches/netlist.py"
    return "\n".join([title, *lines[1:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/netlist.py")
    parser.add_argument("--check", action="store_true", help="compare with the committed decks and write nothing")
    args = parser.parse_args(argv)
    stale = []
    for name in BENCHES:
        deck, path = netlist(name), FOLDER / f"{name}.sp"
        if not args.check:
            path.write_text(deck)
        elif not path.exists() or path.read_text() != deck:
            old = path.read_text().splitlines() if path.exists() else []
            stale.append("".join(difflib.unified_diff(old, deck.splitlines(), str(path), "netlisted", lineterm="\n")))
    if stale:
        print("\n".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
