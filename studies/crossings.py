"""The osc and startup benches at the crossings of studies/crossings_KIT.toml, outside CI.

    make crossings [KIT=sg13g2] [JOBS=N]

It runs signoff sim on the schematic at every corner of that file beyond the
sign-off corners of the kit's limits file and writes doc/crossings_KIT.rst from
what the runs print.  A run that printed no figure is written as such, and the
study exits 1 when signoff sim failed, an osc run gave no frequency above 0, or
a startup run gave no first edge or one over 50 us.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from mc_full import DEFAULT_KIT, KITS, StudyError, read_tables, source_commit

ROOT = Path(__file__).resolve().parents[1]
FIRST_EDGE_MAX = 50.0
LINE = re.compile(r"^(osc|startup) (\w+)((?: \w+=[\d.]+)*): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+\d.eE]+)(?:,|$)")
CLOSING = re.compile(r"^Not a sign-off\.", re.M)


def config_path(kit):
    return Path(f"studies/crossings_{kit}.toml")


def _values(at, key, where):
    values = at.get(key)
    values = values if isinstance(values, list) else [values]
    if not values or not all(isinstance(value, (int, float)) for value in values):
        raise StudyError(f"the startup row of {where} sets no {key}")
    return [f"{value:g}" for value in values]


def read_study(kit):
    """The crossings file's own corners, with the temperatures and startup supplies and ramps of sign-off.

    The sign-off corners are those of the files it includes, so a corner of the same name is left out.
    """
    path = config_path(kit)
    if not (ROOT / path).is_file():
        raise StudyError(f"the kit {kit} has no crossings file ({path})")
    own, *included = read_tables(path, ROOT)
    signoff = [corner for table in included for corner in table.get("corner", [])]
    if not signoff:
        raise StudyError(f"{path} includes no sign-off corner")
    names = {corner["name"] for corner in signoff}
    found = [corner for corner in own.get("corner", []) if corner["name"] not in names]
    if not found:
        raise StudyError(f"{path} adds no corner")
    rows = [spec for table in included for spec in table.get("spec", []) if spec.get("name") == "startup"]
    if len(rows) != 1:
        raise StudyError(f"{path} includes {len(rows)} startup rows, not one")
    temps = [corner["temp"] for corner in signoff]
    return {"kit": kit, "corners": found, "temps": (min(temps), max(temps)),
            "supplies": _values(rows[0].get("at", {}), "vdd", path),
            "ramps": _values(rows[0].get("at", {}), "ramp_us", path)}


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


def _passives(corner):
    resistor, capacitor = corner.get("res", "typical"), corner.get("cap", "typical")
    return resistor if resistor == capacitor else f"{resistor} resistor, {capacitor} capacitor"


def report(study, runs, command, commit):
    found, supplies, ramps = study["corners"], study["supplies"], study["ramps"]
    title = f"Crossings run on {KITS[study['kit']]}"
    script = "python3 studies/crossings.py"
    if study["kit"] != DEFAULT_KIT:
        script += f" --kit {study['kit']}"
    lines = [title, "=" * len(title), "",
             f"Run: ``{command}`` at commit {commit}, written by ``{script}``. "
             "The benches are those of sign-off on the schematic netlist; the corners combine the ranges "
             f"of the specification (process, {study['temps'][0]:g} to {study['temps'][1]:g} C, "
             f"{min(supplies, key=float)} to {max(supplies, key=float)} V, resistor and capacitor corners) "
             "beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so "
             "their figures here are for information.", "",
             ".. list-table:: Corners", "   :header-rows: 1", "", "   * - Corner", "     - Process",
             "     - Temperature (C)", "     - Supply (V)", "     - Resistor and capacitor"]
    for corner in found:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['temp']}",
                  f"     - {corner['vdd']}", f"     - {_passives(corner)}"]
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
              "   :header-rows: 1", "", "   * - Corner", "     - Supply (V)"] + [f"     - Ramp {ramp} us"
                                                                              for ramp in ramps]
    worst, misses = None, []
    for corner in found:
        for vdd in supplies:
            cells = []
            for ramp in ramps:
                figures = runs.get(("startup", corner["name"], f"ramp_us={ramp} vdd={vdd}"), {})
                cells.append(" / ".join(_cell(figures, name, 2) for name in ("first_edge_us", "settle_us",
                                                                              "period_us")))
                where = f"{corner['name']}, {vdd} V, {ramp} us ramp"
                first = figures.get("first_edge_us")
                if first is None or first > FIRST_EDGE_MAX:
                    misses.append(where)
                elif worst is None or first > worst[0]:
                    worst = (first, where)
            lines += [f"   * - {corner['name']}", f"     - {vdd}"] + [f"     - {cell}" for cell in cells]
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
    parser.add_argument("--kit", choices=KITS, default=DEFAULT_KIT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", help="default build/crossings/KIT")
    parser.add_argument("--report", help="default doc/crossings_KIT.rst")
    parser.add_argument("--reuse", action="store_true", help="read the output of an earlier run in --out")
    args = parser.parse_args(argv)
    args.out = args.out or f"build/crossings/{args.kit}"
    args.report = args.report or f"doc/crossings_{args.kit}.rst"
    try:
        study = read_study(args.kit)
        names = [corner["name"] for corner in study["corners"]]
        command = (f"signoff sim {config_path(args.kit)} osc startup --schematic --samples 0 "
                   f"--corner {','.join(names)} -j {args.jobs} --out {args.out}")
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
        text, misses = report(study, parse(output, names), command, commit)
    except (StudyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(ROOT, args.report).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
