"""The temp bench on the sign-off netlist with the timing resistor of the kit's other ngspice library.

Sign-off drops every include of a kit library from a deck, so the resistor is
renamed to the copy in tests/fixtures.  freq_khz is the 27 C run of the sweep,
and strip_kohm is one timing strip of the netlist at the corner's temperature,
which shows that the other model was the one simulated.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# run as a script by sign-off, with the system Python and no installed package
sys.path.insert(0, str(ROOT))

from hawkwake.measure import MeasureError, frequency_khz, largest_shift_pct, read_table  # noqa: E402

KIT_MODEL = "sky130_fd_pr__res_high_po_0p69"
OTHER_MODEL = "other_res_high_po_0p69"
FIXTURE = ROOT / "tests" / "fixtures" / f"{OTHER_MODEL}.spice"
DECK = ROOT / "benches" / "temp.sp"
REFERENCE = "temp_27.dat"
OTHERS = ("temp_-40.dat", "temp_0.dat", "temp_85.dat", "temp_125.dat")
# sky130_fd_pr__res_high_po__var_mult of the other library's r+c/res_*__lin.spice
VARIATION = {"typ": 0.0, "high": 5.0, "low": -5.0}


class BenchError(RuntimeError):
    pass


def renamed_netlist(text):
    """The netlist with every timing strip on the other library's model, and one strip's length (um)."""
    pattern = re.compile(rf"(?im)^(x\S*\s.*?\s){KIT_MODEL}(?=\s|$)(.*)$")
    lengths = [re.search(r"(?i)\bl\s*=\s*([\d.eE+-]+)", match[2]) for match in pattern.finditer(text)]
    if not lengths:
        raise BenchError(f"the netlist has no {KIT_MODEL} strip")
    if None in lengths:
        raise BenchError(f"a {KIT_MODEL} strip of the netlist has no l")
    return pattern.sub(rf"\g<1>{OTHER_MODEL}\g<2>", text), float(lengths[0][1])


def deck_body(text):
    """The bench deck less its title line and .end."""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|on non-existent node", output):
        raise BenchError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    return output


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        variation = VARIATION[os.environ.get("SIGNOFF_RES", "typ")]
    except KeyError as error:
        print(f"other_library: {error} is not set or not known", file=sys.stderr)
        return 1
    try:
        cells, length = renamed_netlist(netlist)
        (folder / "other_cells.spice").write_text(cells)
        models = [f'.include "{header}"', f'.include "{FIXTURE}"',
                  f".param sky130_fd_pr__res_high_po__var_mult={variation}"]

        strip = run(folder, "strip", "\n".join([
            f"* one timing strip on {OTHER_MODEL}", *models,
            f"xstrip a 0 0 {OTHER_MODEL} l={length:g}", "vstrip a 0 dc 0.1",
            ".control", "op", "print 0.1 / -i(vstrip) / 1e3", ".endc", ".end"]) + "\n")
        found = re.findall(r"(?m)^0\.1 / -i\(vstrip\) / 1e3 = (\S+)", strip)
        if len(found) != 1:
            raise BenchError("the strip deck printed no resistance")

        run(folder, "temp", "\n".join([f"* temp bench on {OTHER_MODEL}", *models,
                                       '.include "other_cells.spice"', deck_body(DECK.read_text()), ".end"]) + "\n")
        others = [frequency_khz(read_table(folder / name)) for name in OTHERS]
        reference = frequency_khz(read_table(folder / REFERENCE))
        figures = {"freq_khz": reference, "drift_pct": largest_shift_pct(reference, others),
                   "strip_kohm": float(found[0])}
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"other_library: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
