"""Netlist the xschem testbenches of benches/ into the plain ngspice decks beside them."""

import argparse
import difflib
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parent
# run as a script, with no installed package
sys.path.insert(0, str(ROOT))

from hawkwake.kit import KitError, load  # noqa: E402

BENCHES = ("osc", "line", "temp", "startup", "hold")
# decks that probe a device of the block get one copy for each kit, named osc_KIT.sp
KIT_BENCHES = {"osc": {"SWITCH_A_CURRENT": "xdut.xreseta.x1", "SWITCH_B_CURRENT": "xdut.xresetb.x1"}}
KITS = ("sky130", "sg13g2")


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


def switch_role(kit_name):
    """The device role of the reset switch in a kit's sizes file."""
    path = ROOT / "design" / kit_name / "sizes.toml"
    try:
        return tomllib.loads(path.read_text())["cell"]["reset_switch"]["device"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise NetlistError(f"no reset switch device in {path}: {error}") from None


def kit_deck(deck, name, kit_name):
    """A deck with each device probe written in the kit's own form."""
    kit = load(kit_name)
    role = switch_role(kit_name)
    lines = deck.splitlines()
    lines[0] += f", for {kit_name}"
    deck = "\n".join(lines) + "\n"
    for token, instance in KIT_BENCHES[name].items():
        if token not in deck:
            raise NetlistError(f"{name}: the deck holds no {token}")
        deck = deck.replace(token, kit.spice.drain_current(instance, role))
    return deck


def decks_of(name):
    """(deck, path) of a testbench: one deck, or one for each kit where it probes a device."""
    deck = netlist(name)
    if name not in KIT_BENCHES:
        return [(deck, FOLDER / f"{name}.sp")]
    return [(kit_deck(deck, name, kit_name), FOLDER / f"{name}_{kit_name}.sp") for kit_name in KITS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/netlist.py")
    parser.add_argument("--check", action="store_true", help="compare with the committed decks and write nothing")
    args = parser.parse_args(argv)
    stale = []
    try:
        decks = [deck for name in BENCHES for deck in decks_of(name)]
    except (NetlistError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for deck, path in decks:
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
