"""The startup bench on the sign-off netlist with nodes of the block forced until the ramp ends.

Each case adds ideal switches inside a copy of the wakeosc subcircuit, closed
from time 0 to the end of the supply ramp and open after it, and then reads
the startup figures of the committed bench.  The block itself is unchanged.
A case that breaks the start-up rule of the startup bench prints no first
edge, as that bench does, so that its own row fails while the other cases
keep their figures.  The command fails when a forced node missed its level at
the end of the ramp, because then the case was not exercised.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# run as a script by sign-off, with the system Python and no installed package
sys.path.insert(0, str(ROOT))

from hawkwake.measure import MeasureError, column, read_table, startup_figures  # noqa: E402
from other_library import BenchError, run  # noqa: E402

DECK = ROOT / "benches" / "startup.sp"
RAMP_US = 1.0
TABLE = "startup.dat"
WRITTEN = "v(clk) v(vdd) v(ramp_end) v(xdut.a) v(xdut.q) v(xdut.ready)"
# case: (node, rail) pairs, each node tied to its rail until the ramp ends
CASES = {
    "caps_high": (("CAPA", "VDD"), ("CAPB", "VDD")),
    "latch_q": (("Q", "VDD"), ("QB", "VSS")),
    "latch_qb": (("Q", "VSS"), ("QB", "VDD")),
    "latch_set_reset": (("SA", "VDD"), ("SB", "VDD")),
    "reference_off": (("GL", "VDD"), ("A", "VSS"), ("B", "VSS")),
}
# a forced node lies this close to its rail, as a share of the supply, at the end of the ramp
FORCED_WITHIN = 0.05
SWITCH_MODEL = ".model force_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13"


def forced_netlist(text, pairs):
    """The netlist with a switch from each node to its rail inside the wakeosc subcircuit."""
    match = re.search(r"(?im)^\.ends\s+wakeosc\s*$", text)
    if match is None or not re.search(r"(?im)^\.subckt\s+wakeosc\s", text):
        raise BenchError("the netlist has no wakeosc subcircuit")
    body = text[:match.start()]
    start = re.search(r"(?im)^\.subckt\s+wakeosc\s", body).start()
    nodes = {word.upper() for line in body[start:].splitlines()[1:] if line[:1].lower() == "x"
             for word in line.split()[1:-1]}
    for node, _ in pairs:
        if node not in nodes:
            raise BenchError(f"the wakeosc subcircuit has no node {node}")
    switches = [f"sforce_{node.lower()} {node} {rail} force_on 0 force_switch" for node, rail in pairs]
    return body + "\n".join(switches) + "\n" + text[match.start():]


def case_deck(name, header, cells, pairs):
    lines = DECK.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{DECK.name} does not end with .end")
    written = WRITTEN.split()
    probes = " ".join(probe for probe in (f"v(xdut.{node.lower()})" for node, _ in pairs) if probe not in written)
    body = []
    for line in lines[1:-1]:
        if line.startswith(("save ", "wrdata ")) and WRITTEN in line:
            line = f"{line} {probes}".rstrip()
        body.append(line)
    if sum(WRITTEN in line for line in body) != 2:
        raise BenchError(f"{DECK.name} no longer saves and writes {WRITTEN}")
    return "\n".join([f"* startup case {name}: {', '.join(f'{node} at {rail}' for node, rail in pairs)} "
                      "until the ramp ends", f'.include "{header}"', f'.include "{cells}"', SWITCH_MODEL,
                      ".global force_on", f".param ramp_us={RAMP_US:g}",
                      "vforce force_on 0 pwl(0 1 {ramp_us * 1u} 1 {ramp_us * 1u + 10n} 0)",
                      *body, ".end"]) + "\n"


def check_forced(table, pairs):
    """A forced node that missed its rail at the end of the ramp voids the case."""
    times, supply = column(table, "time"), column(table, "v(vdd)")
    end = column(table, "v(ramp_end)")[0]
    index = min(range(len(times)), key=lambda k: abs(times[k] - end))
    for node, rail in pairs:
        value = column(table, f"v(xdut.{node.lower()})")[index]
        target = supply[index] if rail == "VDD" else 0.0
        if abs(value - target) > FORCED_WITHIN * supply[-1]:
            raise BenchError(f"{node} was {value:.3f} V, not at {rail}, when the ramp ended")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        print(f"startup_cases: {error} is not set", file=sys.stderr)
        return 1
    figures = {}
    try:
        for name, pairs in CASES.items():
            cells = folder / f"{name}_cells.spice"
            cells.write_text(forced_netlist(netlist, pairs))
            case = folder / name
            case.mkdir(exist_ok=True)
            run(case, name, case_deck(name, header, cells, pairs))
            table = read_table(case / TABLE)
            check_forced(table, pairs)
            found = startup_figures(table)
            if "first_edge_us" in found:
                figures[f"{name}_first_edge_us"] = found["first_edge_us"]
            else:
                print(f"startup_cases: {name} breaks the start-up rule, so it gives no first edge", file=sys.stderr)
    except (BenchError, MeasureError, OSError) as error:
        print(f"startup_cases: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
