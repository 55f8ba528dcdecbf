"""Figures of the osc, line, temp, startup and hold benches from the tables that their decks write.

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
# one probed reset switch for each timing capacitor
BRANCHES = 2
# an edge is read at the middle level once CLK passes the outer one
SWING = (0.3, 0.5, 0.7)
RAMP_END = "v(ramp_end)"
REFERENCE = "v(xdut.a)"
# the start-up rule of the specification: the 10 % and 90 % levels of a
# full-swing edge, and the periods that must follow the first one
EDGE_LEVELS = (0.1, 0.5, 0.9)
CHECKED_PERIODS = 3
PERIOD_TOLERANCE = 0.05
SETTLED_PERIODS = 2
# the last periods agree this closely, or the run is too short to call settled
SETTLED_AGREEMENT = 0.01
REFERENCE_BAND = 0.01
# the latch must keep Q low until READY rises, both read at half the final supply,
# from the time the supply first reaches 90 % of its final value
LATCH = "v(xdut.q)"
READY = "v(xdut.ready)"
SUPPLY_UP = 0.9
# the hold bench reads the start-up sense node and the hold node over the end of a long run
START_UP = "v(xdut.su)"
HOLD = "v(xdut.h)"
REST_WINDOW = 200e-6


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


def _value_at(times, values, time):
    """A piecewise-linear waveform at a time inside the table."""
    index = next(index for index in range(1, len(times)) if times[index] >= time)
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def average(times, values, start, stop):
    """Mean of a piecewise-linear waveform between two times inside the table."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the table")

    points = [(start, _value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, _value_at(times, values, stop)))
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
    if len(branches) != BRANCHES:
        raise MeasureError(f"{len(branches)} charging-branch probes (vectors written with @) in the table, "
                           f"not {BRANCHES}")
    figures["ich_na"] = sum(abs(average(times, table[name], start, stop)) for name in branches) / len(branches) * 1e9
    return figures


def full_swing_edges(table):
    """CLK transitions from below 10 % to above 90 % of the final supply, or back.

    Each is (t10, t50, t90, rising): the last crossing of the level that the
    transition leaves, its middle crossing and the crossing of the far level.
    A clock that only follows the supply up makes a rising transition too.
    """
    times, clock = column(table, "time"), column(table, CLOCK)
    supply = column(table, SUPPLY)[-1]
    if supply <= 0:
        raise MeasureError(f"the final supply is {supply:.4g} V")
    low, middle, high = (supply * share for share in EDGE_LEVELS)
    edges = []
    region = "low" if clock[0] < low else "high" if clock[0] > high else None
    left = centre = None
    for index in range(1, len(times)):
        before, after = clock[index - 1], clock[index]

        def at(level):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])

        rising = after > before
        leaves, far = (low, high) if rising else (high, low)
        if (before < leaves <= after) if rising else (before > leaves >= after):
            left, centre = at(leaves), None
        if (before < middle <= after) if rising else (before > middle >= after):
            centre = at(middle)
        if (before < far <= after) if rising else (before > far >= after):
            if region == ("low" if rising else "high") and left is not None and centre is not None:
                edges.append((left, centre, at(far), rising))
            region = "high" if rising else "low"
            left = centre = None
    return edges


def _running_mean(times, values, span):
    """Mean over the span that ends at each point from times[0] + span on, as (time, mean) pairs."""
    area = [0.0]
    for index in range(1, len(times)):
        area.append(area[-1] + (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2)

    def area_at(time):
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if times[middle] <= time else (low, middle)
        share = (time - times[low]) / (times[high] - times[low])
        value = values[low] + share * (values[high] - values[low])
        return area[low] + (time - times[low]) * (values[low] + value) / 2

    return [(time, (area_here - area_at(time - span)) / span)
            for time, area_here in zip(times, area) if time >= times[0] + span]


def early_latch(table):
    """Why the latch left its cleared state before READY rose, or None when it held.

    From the time the supply first reaches 90 % of its final value, READY must
    be high at some point, Q must not rise while READY is low, and Q must be
    low whenever READY rises.
    """
    times, supply = column(table, "time"), column(table, SUPPLY)
    latch, ready = column(table, LATCH), column(table, READY)
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"the final supply is {final:.4g} V")
    start = next(index for index, value in enumerate(supply) if value >= SUPPLY_UP * final)
    times, latch, ready = times[start:], latch[start:], ready[start:]
    middle = final / 2
    if max(ready) < middle:
        return f"READY never rose past half the supply after {times[0] * 1e6:.6g} us"
    for time in crossings(times, latch, middle, True):
        if _value_at(times, ready, time) < middle:
            return f"Q rose past half the supply at {time * 1e6:.6g} us, while READY was still low"
    for time in crossings(times, ready, middle, True):
        if _value_at(times, latch, time) >= middle:
            return f"Q was already high when READY rose at {time * 1e6:.6g} us"
    return None


def _ramp_end(table):
    times = column(table, "time")
    ends = set(column(table, RAMP_END))
    if len(ends) != 1:
        raise MeasureError(f"the {RAMP_END} column holds {len(ends)} values, not one")
    ramp_end = ends.pop()
    if not times[0] <= ramp_end < times[-1]:
        raise MeasureError(f"the ramp ends at {ramp_end:.6g} s, outside the run")
    return ramp_end


def startup_figures(table, checked=CHECKED_PERIODS, tolerance=PERIOD_TOLERANCE):
    """first_edge_us, period_us and settle_us of one supply-ramp run.

    first_edge_us runs from the end of the ramp to the middle of the first
    full-swing CLK transition that lies wholly after it, and is given only
    when the next checked whole periods of the same sense are each within
    tolerance of the settled period, the mean of the last periods of the
    run, and when the latch kept its cleared state until READY rose.
    settle_us is the time after the ramp that the reference node, averaged
    over one settled period, last lies outside 1 % of its final mean (0 when
    it had settled before the ramp ended).
    """
    times = column(table, "time")
    held = early_latch(table)
    ramp_end = _ramp_end(table)
    after = [edge for edge in full_swing_edges(table) if edge[0] > ramp_end and edge[2] > ramp_end]
    if not after:
        raise MeasureError("CLK makes no full-swing transition after the ramp")
    first = after[0]
    same = [edge[1] for edge in after if edge[3] == first[3]]
    periods = [later - earlier for earlier, later in zip(same, same[1:])]
    if len(periods) < checked + SETTLED_PERIODS:
        raise MeasureError(f"{len(periods)} whole periods follow the first edge; the rule needs {checked} "
                           f"and {SETTLED_PERIODS} more to settle")
    last = periods[-SETTLED_PERIODS:]
    if max(last) > min(last) * (1 + SETTLED_AGREEMENT):
        raise MeasureError(f"the last periods ({', '.join(f'{value * 1e6:.4g}' for value in last)} us) "
                           f"differ by more than {SETTLED_AGREEMENT:.0%}, so the run ends unsettled")
    settled = sum(last) / len(last)
    figures = {"period_us": settled * 1e6}

    reference = column(table, REFERENCE)
    means = _running_mean(times, reference, settled)
    final = means[-1][1]
    outside = [time for time, mean in means if abs(mean - final) > REFERENCE_BAND * abs(final)]
    figures["settle_us"] = max(0.0, (outside[-1] if outside else times[0]) - ramp_end) * 1e6

    reasons = [] if held is None else [held]
    misses = [index for index, period in enumerate(periods[:checked]) if abs(period / settled - 1) > tolerance]
    if misses:
        worst = max(periods[:checked], key=lambda period: abs(period / settled - 1))
        reasons.append(f"period {misses[0] + 1} after the first edge is off the settled {settled * 1e6:.4g} us "
                       f"by more than {tolerance:.0%} (worst {worst * 1e6:.4g} us)")
    for reason in reasons:
        print(f"measure: {reason}, so no first_edge_us", file=sys.stderr)
    if not reasons:
        figures["first_edge_us"] = (first[1] - ramp_end) * 1e6
    return figures


def hold_figures(table, window=REST_WINDOW):
    """su_rest_v, h_least_pct and late_edges over the last window of a long supply-ramp run.

    su_rest_v is the mean of the start-up sense node, h_least_pct the least
    value of the hold node in per cent of the final supply, and late_edges
    the number of full-swing CLK transitions that lie wholly in the window,
    0 once the oscillator has stopped.
    """
    times = column(table, "time")
    start = times[-1] - window
    ramp_end = _ramp_end(table)
    if start <= ramp_end:
        raise MeasureError(f"the run ends {(times[-1] - ramp_end) * 1e6:.6g} us after the ramp, "
                           f"within the {window * 1e6:.6g} us window")
    final = column(table, SUPPLY)[-1]
    if final <= 0:
        raise MeasureError(f"the final supply is {final:.4g} V")
    hold = [value for time, value in zip(times, column(table, HOLD)) if time >= start]
    edges = [edge for edge in full_swing_edges(table) if edge[0] >= start]
    return {"su_rest_v": average(times, column(table, START_UP), start, times[-1]),
            "h_least_pct": 100 * min(hold) / final, "late_edges": len(edges)}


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
    startup = commands.add_parser("startup", help="first_edge_us, period_us and settle_us of one ramp run")
    startup.add_argument("table")
    hold = commands.add_parser("hold", help="su_rest_v, h_least_pct and late_edges of one long ramp run")
    hold.add_argument("table")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.command == "osc":
            _print(osc_figures(read_table(folder / args.table), args.skip, args.least))
        elif args.command == "startup":
            _print(startup_figures(read_table(folder / args.table)))
        elif args.command == "hold":
            _print(hold_figures(read_table(folder / args.table)))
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
