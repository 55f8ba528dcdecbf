"""The osc and startup benches at the crossings of studies/crossings_KIT.toml, outside CI.

    make crossings [KIT=sg13g2] [JOBS=N]

It runs signoff sim on the schematic at every corner of that file beyond the
sign-off corners of the kit's limits file and writes doc/crossings_KIT.rst from
what the runs print.  A run that printed no figure is written as such, and the
study exits 1 when signoff sim failed, an osc run gave no frequency above 0, or
a startup run gave no first edge or one over 50 us.

Rows of that file on startup figures (startup_between for sky130) are read from
the same run at every corner of the study, and the study also exits 1 when one
of their figures is missing or lies outside its row's limits.

When that file defines a bench named hold, the same run includes it, a second
run takes the file's sampled hold rows at their own corners, and the study also
exits 1 when a hold figure is missing or lies outside its row's limits.
"""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from mc_full import DEFAULT_KIT, KITS, StudyError, read_tables, source_commit

ROOT = Path(__file__).resolve().parents[1]
FIRST_EDGE_MAX = 50.0
LINE = re.compile(r"^(osc|startup|hold) (\w+)((?: \w+=[\d.]+)*)( mismatch)?: (.*)$")
FIGURE = re.compile(r"(\w+)=([-+\d.eE]+)(?:,|$)")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]\d+)?"
RANGE = re.compile(rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma{NUMBER}\)(?:,|$)")
STARTUP = ("first_edge_us", "settle_us", "period_us")
HOLD = (("su_rest_v", "SU", 4), ("h_least_pct", "least H", 2), ("late_edges", "late edges", 0))
CLOSING = re.compile(r"^Not a sign-off\.", re.M)


def config_path(kit):
    return Path(f"studies/crossings_{kit}.toml")


def _values(at, key, row, where):
    values = at.get(key)
    values = values if isinstance(values, list) else [values]
    if not values or not all(isinstance(value, (int, float)) for value in values):
        raise StudyError(f"the {row} row of {where} sets no {key}")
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
            "supplies": _values(rows[0].get("at", {}), "vdd", "startup", path),
            "ramps": _values(rows[0].get("at", {}), "ramp_us", "startup", path)}


def _own_rows(own, bench, path):
    """The rows of the crossings file on figures of bench, each with its name and its (ramp, vdd) points."""
    rows = [row for row in own.get("spec", []) if str(row.get("figure", "")).startswith(f"{bench}.")]
    for row in rows:
        name = row.setdefault("name", row["figure"])
        limits = [row[key] for key in ("min", "max") if key in row]
        if not limits or not all(isinstance(limit, (int, float)) for limit in limits):
            raise StudyError(f"the {name} row of {path} sets no min or max")
        at = row.get("at", {})
        row["points"] = [(ramp, vdd) for ramp in _values(at, "ramp_us", name, path)
                         for vdd in _values(at, "vdd", name, path)]
    return rows


def read_hold(kit):
    """The crossings file's own rows on figures of its hold bench, or None when it defines no hold bench."""
    path = config_path(kit)
    own = read_tables(path, ROOT)[0]
    if not any(bench.get("name") == "hold" for bench in own.get("bench", [])):
        return None
    rows = _own_rows(own, "hold", path)
    if not rows:
        raise StudyError(f"{path} defines a hold bench but no row on it")
    for row in rows:
        if row.get("samples") and not row.get("corners"):
            raise StudyError(f"the {row['name']} row of {path} has samples but names no corner")
    return rows


def read_startup(kit):
    """The crossings file's own rows on startup figures, which may be none."""
    path = config_path(kit)
    rows = _own_rows(read_tables(path, ROOT)[0], "startup", path)
    for row in rows:
        # the study runs the startup bench with --samples 0, which leaves a sampled row out
        if row.get("samples"):
            raise StudyError(f"the {row['name']} row of {path} has samples, which the study does not run")
    return rows


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise StudyError(f"cannot read {text} as a number in: {line}") from None


def parse(output, names):
    """{(bench, corner, at): {figure: value}} from the lines that signoff sim prints per run."""
    runs = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match or match[2] not in names or match[4]:
            continue
        key = (match[1], match[2], match[3].strip())
        figures = dict(FIGURE.findall(match[5].replace(" ", "")))
        runs[key] = {name: _number(value, line) for name, value in figures.items()}
    for name in names:
        if ("osc", name, "") not in runs:
            raise StudyError(f"no osc run at {name} in the output")
        if not any(bench == "startup" and corner == name for bench, corner, _ in runs):
            raise StudyError(f"no startup run at {name} in the output")
    return runs


def parse_sampled(output):
    """{(bench, corner, "at mismatch"): {figure: (least, greatest)}} from the lines on sampled runs."""
    runs = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match or not match[4]:
            continue
        text = match[5].replace(" ", "")
        figures = {name: (_number(value, line),) * 2 for name, value in FIGURE.findall(text)}
        figures |= {name: (float(least), float(greatest)) for name, least, greatest in RANGE.findall(text)}
        runs[(match[1], match[2], f"{match[3].strip()} mismatch")] = figures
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


def _missed(row, value):
    least, greatest = value if isinstance(value, tuple) else (value, value)
    return value is None or least < row.get("min", -math.inf) or greatest > row.get("max", math.inf)


def _startup_table(caption, names, points, runs):
    supplies = list(dict.fromkeys(vdd for _, vdd in points))
    ramps = list(dict.fromkeys(ramp for ramp, _ in points))
    lines = ["", f".. list-table:: {caption}, first edge / reference settling / settled period (us)",
             "   :header-rows: 1", "", "   * - Corner", "     - Supply (V)"]
    lines += [f"     - Ramp {ramp} us" for ramp in ramps]
    for name in names:
        for vdd in supplies:
            lines += [f"   * - {name}", f"     - {vdd}"]
            for ramp in ramps:
                figures = runs.get(("startup", name, f"ramp_us={ramp} vdd={vdd}"), {})
                cells = " / ".join(_cell(figures, figure, 2) for figure in STARTUP)
                lines.append(f"     - {cells}" if (ramp, vdd) in points else "     -")
    return lines


def _passives(corner):
    resistor, capacitor = corner.get("res", "typical"), corner.get("cap", "typical")
    return resistor if resistor == capacitor else f"{resistor} resistor, {capacitor} capacitor"


def _hold(study, runs, rows):
    """The hold table, the sentences on the sampled runs and the hold rows missed."""
    found = [corner["name"] for corner in study["corners"]]
    points = list(dict.fromkeys(point for row in rows if not row.get("samples") for point in row["points"]))
    table = ["", ".. list-table:: hold bench, SU (V) / least H (%) / late edges", "   :header-rows: 1", "",
             "   * - Corner"] + [f"     - {vdd} V, {ramp} us ramp" for ramp, vdd in points]
    for name in found:
        table.append(f"   * - {name}")
        for ramp, vdd in points:
            figures = runs.get(("hold", name, f"ramp_us={ramp} vdd={vdd}"), {})
            table.append("     - " + " / ".join(_cell(figures, figure, digits) for figure, _, digits in HOLD))
    words = {figure: label for figure, label, _ in HOLD}
    misses, ranges = [], {}
    for row in rows:
        figure, samples = row["figure"].removeprefix("hold."), row.get("samples")
        for name in row["corners"] if samples else found:
            for ramp, vdd in row["points"]:
                key = ("hold", name, f"ramp_us={ramp} vdd={vdd}" + " mismatch" * bool(samples))
                value = runs.get(key, {}).get(figure)
                where = f"{row['name']} at {name}, {vdd} V, {ramp} us ramp"
                where += f", {samples} samples" * bool(samples)
                if _missed(row, value):
                    misses.append(where)
                if samples and value is not None:
                    least, greatest = value if isinstance(value, tuple) else (value, value)
                    unit = f" {row['unit']}" if row.get("unit") else ""
                    ranges.setdefault((samples, name, vdd, ramp), {})[figure] = (
                        f"{words.get(figure, figure)} {least:g} to {greatest:g}{unit}")
    notes = [f"The hold bench and its rows ({', '.join(row['name'] for row in rows)}) are "
             f"those of {config_path(study['kit'])}, not of the specification."]
    notes += [f"Over {samples} mismatch samples at {name}, {vdd} V and a {ramp} us ramp, the ranges are: "
              + ", ".join(phrases.values()) + "." for (samples, name, vdd, ramp), phrases in ranges.items()]
    if misses:
        notes.append("The hold rows are missed or give no figure for: " + "; ".join(misses) + ".")
    return table, notes, misses


def _own_startup(study, runs, rows):
    """The table of the crossings file's own startup rows, the sentences on them and the points they miss."""
    found = [corner["name"] for corner in study["corners"]]
    points = list(dict.fromkeys(point for row in rows for point in row["points"]))
    names = ", ".join(row["name"] for row in rows)
    table = _startup_table(f"startup bench at the points of {names}", found, points, runs)
    misses, latest = [], []
    for row in rows:
        figure, worst = row["figure"].removeprefix("startup."), None
        for name in found:
            for ramp, vdd in row["points"]:
                value = runs.get(("startup", name, f"ramp_us={ramp} vdd={vdd}"), {}).get(figure)
                where = f"{name}, {vdd} V, {ramp} us ramp"
                if _missed(row, value):
                    misses.append(f"{row['name']} at {where}")
                elif figure == "first_edge_us" and (worst is None or value > worst[0]):
                    worst = (value, where)
        if worst is not None:
            latest.append(f"The latest first edge that meets the {row['name']} row is {worst[0]:.2f} us, "
                          f"at {worst[1]}.")
    notes = [f"The startup rows of {config_path(study['kit'])} ({names}) are the project's, not the specification's."]
    if misses:
        notes.append("Those rows are missed or give no figure for: " + "; ".join(misses) + ".")
    return table, notes + latest, misses


def report(study, runs, command, commit, hold=None, sampled=None, startup=None):
    """The report and what it finds missed.

    hold and startup are the rows of read_hold and read_startup, and sampled the command of the sampled run, if any.
    """
    found, supplies, ramps = study["corners"], study["supplies"], study["ramps"]
    title = f"Crossings run on {KITS[study['kit']]}"
    script = "python3 studies/crossings.py"
    if study["kit"] != DEFAULT_KIT:
        script += f" --kit {study['kit']}"
    lines = [title, "=" * len(title), "",
             f"Run: ``{command}``" + f" and ``{sampled}``" * bool(sampled) + f" at commit {commit}, "
             f"written by ``{script}``. "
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
    points = [(ramp, vdd) for ramp in ramps for vdd in supplies]
    lines += _startup_table("startup bench", [corner["name"] for corner in found], points, runs)
    worst, misses = None, []
    for corner in found:
        for vdd in supplies:
            for ramp in ramps:
                first = runs.get(("startup", corner["name"], f"ramp_us={ramp} vdd={vdd}"), {}).get("first_edge_us")
                where = f"{corner['name']}, {vdd} V, {ramp} us ramp"
                if first is None or first > FIRST_EDGE_MAX:
                    misses.append(where)
                elif worst is None or first > worst[0]:
                    worst = (first, where)
    own, own_notes, own_misses = _own_startup(study, runs, startup) if startup else ([], [], [])
    table, notes, held = _hold(study, runs, hold) if hold else ([], [], [])
    lines += own + table + [""]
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
    lines += own_notes + notes + [""]
    return "\n".join(lines), [f"{name}, osc bench" for name in stopped] + misses + own_misses + held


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
        study, hold, startup = read_study(args.kit), read_hold(args.kit), read_startup(args.kit)
        names = [corner["name"] for corner in study["corners"]]
        config = config_path(args.kit)
        commands = [(f"signoff sim {config} osc startup{' hold' * bool(hold)} --schematic --samples 0 "
                     f"--corner {','.join(names)} -j {args.jobs} --out {args.out}", args.out)]
        sampled = list(dict.fromkeys(name for row in hold or [] if row.get("samples") for name in row["corners"]))
        # signoff empties --out first and the first --out contains the second, so the sampled run goes second
        if sampled:
            folder = f"{args.out}/mismatch"
            commands.append((f"signoff sim {config} hold --schematic --corner {','.join(sampled)} -j {args.jobs} "
                             f"--out {folder}", folder))
        commit = None if args.reuse else source_commit()
        outputs = []
        for command, folder in commands:
            out = Path(ROOT, folder)
            if not args.reuse:
                result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
                out.mkdir(parents=True, exist_ok=True)
                (out / "sim.txt").write_text(result.stdout)
                (out / "commit.txt").write_text(commit + "\n")
                (out / "exit.txt").write_text(f"{result.returncode}\n")
            outputs.append((out / "sim.txt").read_text())
            check_exit(outputs[-1], int((out / "exit.txt").read_text()))
        commit = Path(ROOT, args.out, "commit.txt").read_text().strip()
        runs = parse(outputs[0], names)
        for output in outputs[1:]:
            runs |= parse_sampled(output)
        text, misses = report(study, runs, commands[0][0], commit, hold, commands[1][0] if sampled else None,
                              startup)
    except (StudyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(ROOT, args.report).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
