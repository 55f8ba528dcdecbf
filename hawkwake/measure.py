"""Figures of the osc, line and temp benches from the tables that their decks write.

Sign-off runs this with the system Python, so it uses the standard library only.
"""

import argparse
import math
import os
import sys
from pathlib import Path

CLOCK = "v(clk)"
SUPPLY = "v(vdd)"
SUPPLY_CURRENT = "i(vsupply)"
SKIPPED_PERIODS = 2
LEAST_PERIODS = 3
# an edge is read at the middle level once CLK passes the outer one
SWING = (0.3, 0.5, 0.7)


class MeasureError(RuntimeError):
    pass


def read_table(path):
    """Columns of a wrdata table by vector name; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0]
    if len(set(names)) != len(names) or names[0] != "time":
        raise MeasureError(f"{path}: the header is not time and distinct vector names: {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise through at least two rows")
    return columns


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise MeasureError(f"no vector {name} in the table (it has {', '.join(table)})") from None


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Mean of a piecewise-linear waveform between two times inside the table."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the table")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def clock_edges(table):
    """Rising and falling CLK edges, each where it crosses half the supply.

    An edge counts only once CLK has gone on past 70 % (or below 30 %) of the
    supply, so a glitch or a clock that swings only part way makes no edge.
    """
    times, clock = column(table, "time"), column(table, CLOCK)
    supply = sorted(column(table, SUPPLY))[len(times) // 2]
    if supply <= 0:
        raise MeasureError(f"the supply is {supply:.4g} V")
    middle, low, high = supply * SWING[1], supply * SWING[0], supply * SWING[2]
    rising, falling = [], []
    above = clock[0] >= middle
    crossed = None
    for index in range(1, len(times)):
        before, after = clock[index - 1] - middle, clock[index] - middle
        if (before < 0 <= after) or (before >= 0 > after):
            crossed = times[index - 1] + before / (before - after) * (times[index] - times[index - 1])
        if not above and clock[index] >= high and crossed is not None:
            rising.append(crossed)
            above = True
        elif above and clock[index] <= low and crossed is not None:
            falling.append(crossed)
            above = False
    return rising, falling


def whole_periods(rising, skip=SKIPPED_PERIODS, least=LEAST_PERIODS):
    """Rising edges that bound the whole periods after the first skip periods."""
    kept = rising[skip:]
    if len(kept) < least + 1:
        raise MeasureError(f"the clock made {len(rising)} rising edges, so fewer than {least} whole periods "
                           f"follow the first {skip}")
    return kept


def frequency_khz(table, skip=SKIPPED_PERIODS, least=LEAST_PERIODS):
    kept = whole_periods(clock_edges(table)[0], skip, least)
    return (len(kept) - 1) / (kept[-1] - kept[0]) / 1e3


def duty_pct(table, skip=SKIPPED_PERIODS, least=LEAST_PERIODS):
    """Share of the whole periods that CLK spends above half the supply."""
    rising, falling = clock_edges(table)
    kept = whole_periods(rising, skip, least)
    high = 0.0
    for start, stop in zip(kept, kept[1:]):
        inside = [time for time in falling if start < time < stop]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges between the rising edges at {start:.6g} and {stop:.6g} s")
        high += inside[0] - start
    return 100 * high / (kept[-1] - kept[0])


def osc_figures(table, skip=SKIPPED_PERIODS, least=LEAST_PERIODS):
    """freq_khz, duty_pct, idd_ua and ich_na over the whole periods after the first skip.

    idd_ua is the mean current out of the supply source.  ich_na is the mean
    magnitude of the device currents the bench probes (the vectors written
    with @), one for each charging branch.
    """
    times = column(table, "time")
    kept = whole_periods(clock_edges(table)[0], skip, least)
    start, stop = kept[0], kept[-1]
    figures = {"freq_khz": frequency_khz(table, skip, least), "duty_pct": duty_pct(table, skip, least),
               "idd_ua": -average(times, column(table, SUPPLY_CURRENT), start, stop) * 1e6}
    branches = [name for name in table if name.startswith("@")]
    if not branches:
        raise MeasureError("no charging-branch probe (a vector written with @) in the table")
    figures["ich_na"] = sum(abs(average(times, table[name], start, stop)) for name in branches) / len(branches) * 1e9
    return figures


def largest_shift_pct(reference, others):
    """The shift of largest size against the reference, in per cent, without its sign."""
    if not others:
        raise MeasureError("no condition to compare with the reference")
    if not reference > 0 or not all(value > 0 for value in others):
        raise MeasureError("a frequency is not positive")
    return max(abs(value / reference - 1) * 100 for value in others)


def _figure_name(table):
    """temp_-40.dat gives temp_m40_khz."""
    return Path(table).stem.replace("-", "m") + "_khz"


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hawkwake.measure")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the tables")
    parser.add_argument("--skip", type=int, default=SKIPPED_PERIODS)
    parser.add_argument("--least", type=int, default=LEAST_PERIODS)
    commands = parser.add_subparsers(dest="command", required=True)
    osc = commands.add_parser("osc", help="freq_khz, duty_pct, idd_ua and ich_na of one table")
    osc.add_argument("table")
    shift = commands.add_parser("shift", help="largest frequency shift against the first table")
    shift.add_argument("name", help="the figure's name, such as shift_pct")
    shift.add_argument("reference")
    shift.add_argument("others", nargs="+")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.command == "osc":
            _print(osc_figures(read_table(folder / args.table), args.skip, args.least))
        else:
            found = {name: frequency_khz(read_table(folder / name), args.skip, args.least)
                     for name in [args.reference, *args.others]}
            shift = largest_shift_pct(found[args.reference], [found[name] for name in args.others])
            _print({args.name: shift} | {_figure_name(name): value for name, value in found.items()})
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
