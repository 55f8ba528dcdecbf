"""Comparator delay t_d from a transient, held against design.delay().

    python -m hawkwake.sizing.delaybench KIT [--sweeps FOLDER | --fresh] [--out FOLDER]

The deck holds one timing capacitor charged from 0 V by the unit current,
the comparator pair with its well on the common source and its mirror load,
the output stage and one NOR input of the latch, all from kit devices at the
committed sizes.  t_d runs from the ramp crossing V_TH to the stage output
crossing half the supply.  I_U, V_TH and C come from the fitted sweeps at
each condition, as the sizing computes them.

This is a study bench, not a signed-off block.  The unit current into the
bias diode and the charging current are ideal sources, V_TH is an ideal
source at the fitted V_GS of M2, and the capacitor is ideal at the fitted
MIM value.  Both the pull-up of x and the rail of the q inverter are starved
at starve_units mirror units, which is the stage that design.delay() models,
and out and q each carry 2 fF of routing, as the model does.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from hawkwake.kit import KitError, load
from hawkwake.sizing import design as equations
from hawkwake.sizing import fit, solve, sweep
from hawkwake.sizing.design import DesignError, Part
from hawkwake.sizing.inputs import SizingError, corners, read_sweeps, read_toml
from hawkwake.sizing.settling import device_lines

POINT_BOUND = 0.20        # predicted against simulated t_d at each condition
GROWTH_BOUND = 0.30       # predicted against simulated growth from -40 to 125 C


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def name(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


@dataclass(frozen=True)
class Measured:
    t_d: float            # s
    crossing: float       # s, ramp at V_TH
    low: float            # V, highest output in the first half of the ramp
    high: float           # V, lowest output at the end of the run


@dataclass(frozen=True)
class Row:
    condition: Condition
    unit: float
    vth: float
    farads: float
    measured: Measured
    predicted: float
    comparator: float
    stage: float

    @property
    def error(self):
        return self.predicted / self.measured.t_d - 1


def stage(kit, design):
    """The output stage as a subcircuit."""
    n, p = design.logic_n, design.logic_p
    lines = [
        "* x is pulled up by one starved mirror output and q by the other, so both",
        "* edges are current-limited. q turns on mn_fb, which adds to the pull-down",
        "* at x while in stays high, so the stage snaps once it trips.",
        ".subckt schmitt in q x rail vdd vss",
    ]
    lines += device_lines(kit, "mn_in", n, "x", "in", "vss", "vss")
    lines += device_lines(kit, "mn_fb", n, "x", "q", "f", "vss")
    lines += device_lines(kit, "mn_hold", n, "f", "in", "vss", "vss")
    lines += device_lines(kit, "mp_q", p, "q", "x", "rail", "vdd")
    lines += device_lines(kit, "mn_q", n, "q", "x", "vss", "vss")
    lines.append(".ends schmitt")
    return lines


def run_length(unit, vth, farads):
    """Ideal time of the ramp to V_TH, and the stop time of the run."""
    crossing = farads * vth / unit
    return crossing, crossing + max(3e-6, 0.5 * crossing)


def deck(kit, design, condition, unit, vth, farads):
    crossing, stop = run_length(unit, vth, farads)
    settled = stop - 0.2 * (stop - crossing)
    vdd = condition.vdd
    lines = [f"* comparator delay at {condition.name}", kit.spice.header(condition.process)]
    lines += stage(kit, design)
    lines += [f".temp {condition.temp:g}", f"vdd vdd 0 dc {vdd:g}"]

    # bias mirror
    lines.append(f"iref bias 0 dc {unit:.6g}")
    lines += device_lines(kit, "mbias", design.unit, "bias", "bias", "vdd", "vdd")
    for net, units in (("tail", design.tail_units), ("x", design.starve_units),
                       ("rail", design.starve_units)):
        output = replace(design.unit, fingers=units * design.unit.fingers)
        lines += device_lines(kit, f"m{net}", output, net, "bias", "vdd", "vdd")

    # timing capacitor and threshold
    lines += [f"iramp 0 ramp dc {unit:.6g}", f"cramp ramp 0 {farads:.6g}", ".ic v(ramp)=0",
              f"vth threshold 0 dc {vth:.6g}"]

    # pair and mirror load
    lines += device_lines(kit, "mpa", design.pair, "diode", "ramp", "tail", "tail")
    lines += device_lines(kit, "mpb", design.pair, "out", "threshold", "tail", "tail")
    lines += device_lines(kit, "mla", design.load, "diode", "diode", "0", "0")
    lines += device_lines(kit, "mlb", design.load, "out", "diode", "0", "0")
    lines.append("cwire_out out 0 2f")

    # stage and one latch input, the other NOR input low
    lines.append("xstage out q x rail vdd 0 schmitt")
    lines += device_lines(kit, "mnor_n", design.logic_n, "nor", "q", "0", "0")
    lines += device_lines(kit, "mnor_p", design.logic_p, "nor", "q", "pull", "vdd")
    lines += device_lines(kit, "mnor_other", design.logic_p, "pull", "0", "vdd", "vdd")
    lines.append("cwire_q q 0 2f")

    lines += [f".tran {stop / 4000:.4g} {stop:.4g}",
              f".meas tran td trig v(ramp) val={vth:.6g} rise=1 "
              f"targ v(q) val={vdd / 2:.6g} rise=1",
              f".meas tran crossing when v(ramp)={vth:.6g} rise=1",
              f".meas tran low max v(q) from=0 to={0.5 * crossing:.6g}",
              f".meas tran high min v(q) from={settled:.6g} to={0.999 * stop:.6g}",
              ".end"]
    return "\n".join(lines) + "\n"


_MEASURE = re.compile(r"^(td|crossing|low|high)\s*=\s*(\S+)", re.M)


def read(output, vdd):
    """The measurements of one run; a missing, repeated or garbled one fails."""
    found = {}
    for name, text in _MEASURE.findall(output):
        if name in found:
            raise BenchError(f"{name} is measured twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} = {text!r} is not a number") from None
    missing = {"td", "crossing", "low", "high"} - set(found)
    if missing:
        raise BenchError(f"no {', '.join(sorted(missing))} in the ngspice output")
    measured = Measured(found["td"], found["crossing"], found["low"], found["high"])
    if not (math.isfinite(measured.t_d) and measured.t_d > 0):
        raise BenchError(f"t_d = {measured.t_d!r} is not a delay")
    if measured.low > 0.1 * vdd:
        raise BenchError(f"the stage output is at {measured.low:.3g} V before the crossing")
    if measured.high < 0.9 * vdd:
        raise BenchError(f"the stage output reaches only {measured.high:.3g} V of {vdd:g} V")
    return measured


def simulate(kit, design, condition, unit, vth, farads, folder):
    """t_d of the transistor-level comparator for one I_U, V_TH and C."""
    text = deck(kit, design, condition, unit, vth, farads)
    try:
        output = sweep.run_deck(kit, folder, "delay", text)
    except sweep.SweepError as error:
        raise BenchError(str(error)) from None
    try:
        return read(output, condition.vdd)
    except BenchError as error:
        raise BenchError(f"{folder}: {error}") from None


def predict(kit, design, models, temp, vdd, unit, farads):
    """design.delay() at the same point: total, comparator and stage."""
    comparator, stage_time, _ = equations.delay(kit, design, models, temp, vdd, unit,
                                                unit / farads)
    comparator, stage_time = float(comparator), float(stage_time)
    return comparator + stage_time, comparator, stage_time


def operating(kit, design, models, temp, vdd):
    """I_U, V_TH and C of the sizing at one temperature and supply."""
    point = equations.evaluate(kit, design, models, temp, vdd)
    return float(point.unit), float(point.vth), float(point.farads)


def committed_design(kit_name, root="."):
    """The design that the committed sizes file and the sizing inputs give."""
    root = Path(root)
    inputs = read_toml(root / "design" / kit_name / "sizing.toml", "sizing inputs")
    sizes = read_toml(root / "design" / kit_name / "sizes.toml", "sizes file")
    try:
        resistor, capacitor = sizes["cell"]["timing_res"], sizes["cell"]["timing_cap"]
        parts = {name: Part(entry["role"], float(entry["w"]), float(entry["l"]),
                            int(entry["segments"]), int(entry["nf"]))
                 for name, entry in sizes["device"].items()}
        base = solve.base_design(inputs, resistor["device"])
        return replace(base, strips=int(resistor["strips"]), strip_length=float(resistor["l"]),
                       cap_unit=float(capacitor["unit_w"]), cap_units=int(capacitor["units"]),
                       **parts)
    except KeyError as error:
        raise BenchError(f"the sizes file of {kit_name} has no {error}") from None
    except TypeError as error:
        raise BenchError(f"the sizes file of {kit_name}: {error}") from None


def conditions(kit, limits, temps=(-40.0, 27.0, 125.0)):
    """tt at each temperature and the nominal supply, then the other corners of the limits."""
    found = [Condition("tt", float(temp), kit.vdd) for temp in temps]
    for corner in corners(limits):
        if corner.process != "tt":
            found.append(Condition(corner.process, corner.temp, corner.vdd, corner.res,
                                   corner.cap))
    return found


def fresh_fits(kit, inputs, design, chosen, folder, workers=2):
    """Fits of the committed sizes from new sweeps at the processes of the chosen conditions.

    Only the devices, the chosen resistor and the capacitor of the design are
    swept; the other resistor library of the sizing's comparison is left out.
    """
    layout = solve.plan(kit, inputs)
    temps = sweep.temperatures(*layout["temps"])
    processes = sorted({condition.process for condition in chosen})
    folder = Path(folder)
    jobs = []
    for (role, group), entry in layout["mos"].items():
        for process in processes:
            jobs.append((sweep.mos, (kit, role, process, entry["sizes"], entry["currents"], temps,
                                     folder / f"mos_{role}_{group}_{process}"), {}))
    if design.resistor not in layout["res"]:
        raise BenchError(f"the sizing inputs do not list the resistor {design.resistor}")
    lengths = layout["res"][design.resistor]["lengths"]
    for process, res in sorted({(condition.process, condition.res) for condition in chosen}):
        jobs.append((sweep.res, (kit, design.resistor, process, res, lengths, temps,
                                 folder / f"res_{process}_{res}"), {}))
    for process, cap in sorted({(condition.process, condition.cap) for condition in chosen}):
        for role, entry in layout["cap"].items():
            jobs.append((sweep.cap, (kit, role, process, cap, entry["sizes"],
                                     folder / f"cap_{role}_{process}_{cap}"), {}))
    results = sweep.run_jobs(jobs, workers)
    results.update(leak=[], gate=[])
    fits = solve.fit_all(results, inputs)

    # the bench's capacitor is bare and delay() loads the ramp with the pair itself
    fits.timing = None
    return fits


def compare(kit, design, fits, chosen, folder, workers=2):
    """One Row per condition: the transient against design.delay()."""
    points = []
    for condition in chosen:
        models = fits.models(condition.process, condition.res, condition.cap, design.resistor)
        points.append((condition, models,
                       operating(kit, design, models, condition.temp, condition.vdd)))

    def run(entry):
        condition, models, (unit, vth, farads) = entry
        name = f"{condition.process}_{condition.temp:g}_{condition.vdd:g}"
        measured = simulate(kit, design, condition, unit, vth, farads, Path(folder) / name)
        total, comparator, stage_time = predict(kit, design, models, condition.temp,
                                                condition.vdd, unit, farads)
        return Row(condition, unit, vth, farads, measured, total, comparator, stage_time)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, points))


def growth(rows, process="tt"):
    """t_d at the hottest less t_d at the coldest row of a process: simulated, predicted."""
    rows = sorted((row for row in rows if row.condition.process == process),
                  key=lambda row: row.condition.temp)
    if len(rows) < 2 or rows[0].condition.temp == rows[-1].condition.temp:
        raise BenchError(f"fewer than two {process} temperatures to take a growth from")
    cold, hot = rows[0], rows[-1]
    return hot.measured.t_d - cold.measured.t_d, hot.predicted - cold.predicted


def worst(rows):
    """The row whose prediction is furthest from its transient."""
    if not rows:
        raise BenchError("no rows to pick a worst from")
    return max(rows, key=lambda row: abs(row.error))


def point_holds(row, bound=POINT_BOUND):
    return math.isfinite(row.error) and abs(row.error) <= bound


def growth_holds(simulated, predicted, bound=GROWTH_BOUND):
    if not (math.isfinite(simulated) and math.isfinite(predicted)) or simulated <= 0:
        return False
    return abs(predicted / simulated - 1) <= bound


def table(rows):
    lines = [f"{'condition':<22}{'I_U nA':>8}{'V_TH mV':>9}{'C fF':>8}"
             f"{'sim us':>9}{'model us':>10}{'comp us':>9}{'stage us':>10}{'error':>8}"]
    for row in rows:
        lines.append(f"{row.condition.name:<22}"
                     f"{row.unit * 1e9:8.1f}{row.vth * 1e3:9.1f}{row.farads * 1e15:8.1f}"
                     f"{row.measured.t_d * 1e6:9.3f}{row.predicted * 1e6:10.3f}"
                     f"{row.comparator * 1e6:9.3f}{row.stage * 1e6:10.3f}{row.error:8.1%}"
                     f"{'' if point_holds(row) else '  miss'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.sizing.delaybench")
    parser.add_argument("kit")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--sweeps", help="folder of mos.csv, res.csv and cap.csv (default "
                                         "build/sizing/KIT, from python -m hawkwake.sizing)")
    source.add_argument("--fresh", action="store_true",
                        help="sweep the committed sizes into the run folder first")
    parser.add_argument("--out", help="run folders (default build/delaybench/KIT)")
    args = parser.parse_args(argv)
    out = Path(args.out or f"build/delaybench/{args.kit}")
    try:
        kit = load(args.kit)
        inputs = read_toml(f"design/{args.kit}/sizing.toml", "sizing inputs")
        limits = read_toml(f"signoff/wakeosc_{args.kit}.limits.toml", "limits file")
        design = committed_design(args.kit)
        chosen = conditions(kit, limits)
        if args.fresh:
            fits = fresh_fits(kit, inputs, design, chosen, out / "sweeps")
        else:
            fits = solve.fit_all(read_sweeps(args.sweeps or f"build/sizing/{args.kit}"),
                                 inputs)
        rows = compare(kit, design, fits, chosen, out)
        simulated, predicted = growth(rows)
    except (KitError, SizingError, sweep.SweepError, fit.FitError, DesignError,
            BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"growth of t_d from -40 to 125 C at tt: {simulated * 1e6:.3f} us simulated, "
          f"{predicted * 1e6:.3f} us predicted, {predicted / simulated - 1:+.1%}")
    furthest = worst(rows)
    print(f"largest error {furthest.error:+.1%} at {furthest.condition.name}")
    misses = [row.condition.name for row in rows if not point_holds(row)]
    if not growth_holds(simulated, predicted):
        misses.append(f"the growth from -40 to 125 C (bound {GROWTH_BOUND:.0%})")
    for miss in misses:
        print(f"misses: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
