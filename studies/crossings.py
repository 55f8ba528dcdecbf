"""The osc and startup benches at the crossings of studies/crossings_sky130.toml, outside CI.

    make sky130 && python3 studies/crossings.py [--jobs N]

It runs signoff sim on the schematic at every corner of that file beyond the
three of the specification and writes doc/crossings_sky130.rst from what the
runs print.  A run that printed no figure is written as such, and the study
exits 1 when signoff sim failed, an osc run gave no frequency above 0, or a
startup run gave no first edge or one over 50 us.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from mc_full import source_commit

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("studies/crossings_sky130.toml")
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")
FIRST_EDGE_MAX = 50.0
LINE = re.compile(r"^(osc|startup) (\w+)((?: \w+=[\d.]+)*): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+\d.eE]+)(?:,|$)")
CLOSING = re.compile(r"^Not a sign-off\.", re.M)


class StudyError(RuntimeError):
    pass


def corners():
    table = tomllib.loads((ROOT / CONFIG).read_text())
    found = [corner for corner in table.get("corner", []) if corner["name"] not in SIGNOFF_CORNERS]
    if not found:
        raise StudyError(f"{CONFIG} adds no corner")
    return found


def parse(output, names):
    """{(bench, corner, at): {figure: value}} from the lines that signoff sim prints per run."""
    runs = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match or match[2] not in names:
            continue
        key = (match[1], match[2], match[3].strip())
        figures = dict(FIGURE.findall(match[4].replace(" ", "")))
        runs[key] = {name: float(value) for name, value in figures.items()}
    for name in names:
        if ("osc", name, "") not in runs:
            raise StudyError(f"no osc run at {name} in the output")
        if not any(bench == "startup" and corner == name for bench, corner, _ in runs):
            raise StudyError(f"no startup run at {name} in the output")
    return runs


def check_exit(output, code):
    # signoff sim also exits 1 when a row misses, as the freq and idd rows do at most of these corners.
    # 1 is taken once the closing line is printed, since a failed run then shows as missing figures.
    if code not in (0, 1):
        raise StudyError(f"signoff sim exited with {code}")
    if not CLOSING.search(output):
        raise StudyError(f"signoff sim exited with {code} before its closing line")


def _cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "none"


def report(found, runs, command, commit):
    lines = ["Crossings run on SKY130", "=======================", "",
             f"Run: ``{command}`` at commit {commit}, written by ``python3 studies/crossings.py``. "
             "The benches are those of sign-off on the schematic netlist; the corners combine the ranges "
             "of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor corners) "
             "beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so "
             "their figures here are for information.", "",
             ".. list-table:: Corners", "   :header-rows: 1", "", "   * - Corner", "     - Process",
             "     - Temperature (C)", "     - Supply (V)", "     - Resistor and capacitor"]
    for corner in found:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['temp']}",
                  f"     - {corner['vdd']}", f"     - {corner.get('res', 'typical')}"]
    lines += ["", ".. list-table:: osc bench", "   :header-rows: 1", "", "   * - Corner",
              "     - Frequency (kHz)", "     - Duty (%)", "     - Supply current (uA)", "     - Charging current (nA)"]
    stopped = []
    for corner in found:
        figures = runs[("osc", corner["name"], "")]
        frequency = figures.get("freq_khz")
        if frequency is None or frequency <= 0:
            stopped.append(corner["name"])
        lines += [f"   * - {corner['name']}", f"     - {_cell(figures, 'freq_khz', 2)}",
                  f"     - {_cell(figures, 'duty_pct', 2)}", f"     - {_cell(figures, 'idd_ua', 3)}",
                  f"     - {_cell(figures, 'ich_na', 1)}"]
    lines += ["", ".. list-table:: startup bench, first edge / reference settling / settled period (us)",
              "   :header-rows: 1", "", "   * - Corner", "     - Supply (V)", "     - Ramp 1 us", "     - Ramp 100 us"]
    worst, misses = None, []
    for corner in found:
        for vdd in ("1.62", "1.98"):
            cells = []
            for ramp in ("1", "100"):
                figures = runs.get(("startup", corner["name"], f"ramp_us={ramp} vdd={vdd}"), {})
                cells.append(" / ".join(_cell(figures, name, 2) for name in ("first_edge_us", "settle_us",
                                                                              "period_us")))
                where = f"{corner['name']}, {vdd} V, {ramp} us ramp"
                first = figures.get("first_edge_us")
                if first is None or first > FIRST_EDGE_MAX:
                    misses.append(where)
                elif worst is None or first > worst[0]:
                    worst = (first, where)
            lines += [f"   * - {corner['name']}", f"     - {vdd}", f"     - {cells[0]}", f"     - {cells[1]}"]
    lines.append("")
    oscs = [runs[("osc", corner["name"], "")] for corner in found]
    for name, words, unit in (("freq_khz", "The frequency", "kHz"), ("idd_ua", "the supply current", "uA")):
        values = [figures[name] for figures in oscs if name in figures]
        if values:
            lines.append(f"{words[0].upper() + words[1:]} ranges from {min(values):g} to {max(values):g} {unit} "
                         "over these corners.")
    if stopped:
        lines.append("The osc bench gives no positive frequency at: " + ", ".join(stopped) + ".")
    if misses:
        lines.append(f"The startup row ({FIRST_EDGE_MAX:g} us) is missed or gives no figure at: "
                     + "; ".join(misses) + ".")
    if worst is not None:
        lines.append(f"The latest first edge that meets the row is {worst[0]:.2f} us, at {worst[1]}.")
    lines.append("")
    return "\n".join(lines), [f"{name}, osc bench" for name in stopped] + misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/crossings.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings/sky130")
    parser.add_argument("--report", default="doc/crossings_sky130.rst")
    parser.add_argument("--reuse", action="store_true", help="read the output of an earlier run in --out")
    args = parser.parse_args(argv)
    try:
        found = corners()
        names = [corner["name"] for corner in found]
        command = (f"signoff sim {CONFIG} osc startup --schematic --samples 0 --corner {','.join(names)} "
                   f"-j {args.jobs} --out {args.out}")
        out = Path(ROOT, args.out)
        if not args.reuse:
            commit = source_commit()
            result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
            out.mkdir(parents=True, exist_ok=True)
            (out / "sim.txt").write_text(result.stdout)
            (out / "commit.txt").write_text(commit + "\n")
            (out / "exit.txt").write_text(f"{result.returncode}\n")
        output, commit = (out / "sim.txt").read_text(), (out / "commit.txt").read_text().strip()
        check_exit(output, int((out / "exit.txt").read_text()))
        text, misses = report(found, parse(output, names), command, commit)
    except (StudyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(ROOT, args.report).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
