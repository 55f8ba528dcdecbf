"""Charge taken by the capacitor-side gate of a comparator over one ramp.

    python -m hawkwake.sizing.gatecharge KIT --vref V [--temps T ...] [--cap F --vth V]

The stage is one comparator input: a pMOS pair with its n-well on the common
source, an ideal tail current, an nMOS mirror load with its diode on the
capacitor-side drain, and the threshold-side gate held at V_ref.  Raising
the capacitor-side gate V_C from 0 V to V_ref moves the common source only
partly, so that gate takes the charge

    dQ(V_ref) = Q_g(V_C = V_ref) - Q_g(V_C = 0)

from the timing capacitor.  A kit whose model reports the gate charge in DC
(SKY130's BSIM4 cards) is read along a DC sweep of V_C.  SG13G2's PSP model
reports capacitances but no charge, so there the input capacitance is taken
from an AC analysis at each DC point of V_C and integrated over V_C.

The charge grows roughly as the square root of the tail current, so the
sweep takes a list of tail currents and the fit interpolates across them.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hawkwake.kit import KitError
from hawkwake.kit import load as load_kit
from hawkwake.sizing import sweep
from hawkwake.sizing.design import Part
from hawkwake.sizing.fit import FitError
from hawkwake.sizing.inputs import SizingError, read_part, read_toml
from hawkwake.sizing.sweep import GATE_FIELDS, GatePoint, SweepError

METHODS = {"sky130": "charge", "sg13g2": "capacitance"}
STEPS = {"charge": 0.005, "capacitance": 0.01}

# low enough that the common source and the diode settle within a cycle
AC_FREQUENCY = 1e3


def _method(kit, method):
    method = method or METHODS.get(kit.name)
    if method not in STEPS:
        raise SweepError(f"{kit.name}: no gate charge method {method!r}, expected one of "
                         f"{', '.join(STEPS)}")
    return method


def _check_parts(kit, pair, load):
    if kit.device(pair.role).polarity != "p" or kit.device(load.role).polarity != "n":
        raise SweepError(f"{kit.name}: the comparator is a pMOS pair on an nMOS load, "
                         f"not {pair.role} on {load.role}")
    for part in (pair, load):
        if part.segments < 1 or part.fingers < 1:
            raise SweepError(f"{part.role} {part.w}/{part.l}: segments and fingers must be "
                             f"at least 1")


def _device(kit, prefix, part, drain, gate, source, bulk):
    """Every finger as a series stack of equal gates; returns lines and instance names."""
    lines, names = [], []
    for finger in range(part.fingers):
        chain = [drain] + [f"{prefix}{finger}s{k}" for k in range(1, part.segments)] + [source]
        for k in range(part.segments):
            name = f"{prefix}{finger}_{k}"
            lines.append(kit.spice.instance(name, part.role, (chain[k], gate, chain[k + 1], bulk),
                                            w=part.w, l=part.l / part.segments))
            names.append(name)
    return lines, names


def _stage(kit, pair, load, process, tail, source, vref=0.0):
    """Model lines and the stage; source is the line that drives the capacitor-side gate."""
    _check_parts(kit, pair, load)
    lines = [kit.spice.header(process), f"vsup sup 0 dc {kit.vdd}", f"itail sup cs dc {tail:.9g}",
             f"vref ref 0 dc {vref:.9g}", source]
    capacitor_side, names = _device(kit, "pc", pair, "dc", "c", "cs", "cs")
    threshold_side, _ = _device(kit, "pr", pair, "out", "ref", "cs", "cs")
    diode, _ = _device(kit, "nc", load, "dc", "dc", "0", "0")
    mirror, _ = _device(kit, "nr", load, "out", "dc", "0", "0")
    return lines + capacitor_side + threshold_side + diode + mirror, names


def _grid(kit, tails, vrefs, temps):
    tails = [float(value) for value in np.atleast_1d(tails)]
    vrefs, temps = [float(value) for value in vrefs], [float(value) for value in temps]
    for name, values in (("tail current", tails), ("V_ref", vrefs), ("temperature", temps)):
        if not values:
            raise SweepError(f"the gate charge needs at least one {name}")
        if len(set(values)) != len(values):
            raise SweepError(f"a {name} is listed twice")
    for tail in tails:
        if not tail > 0:
            raise SweepError(f"tail current {tail} A must be positive")
    for vref in vrefs:
        if not 0 < vref < kit.vdd:
            raise SweepError(f"V_ref {vref} V is outside 0 to {kit.vdd} V")
    return tails, vrefs, temps


def _steps(vref, step):
    return max(1, math.ceil(vref / step - 1e-9))


def _charge_deck(kit, pair, load, process, tails, vrefs, temps, step):
    model = kit.device(pair.role).model
    lines, names = _stage(kit, pair, load, process, tails[0], "vc c 0 dc 0")
    vectors = [f"@m.x{name}.m{model}[qg]" for name in names]
    lines.append(f".save {' '.join(vectors)}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp_index, temp in enumerate(temps):
        lines.append(f"option temp={temp:.9g}")
        for tail_index, tail in enumerate(tails):
            lines.append(f"alter itail dc={tail:.9g}")
            for vref_index, vref in enumerate(vrefs):
                # ngspice may drop the stop value of a sweep to rounding, so the
                # sweep runs half a step past V_ref
                increment = vref / _steps(vref, step)
                lines += [f"alter vref dc={vref:.9g}",
                          f"dc vc 0 {vref + increment / 2:.9g} {increment:.9g}",
                          f"wrdata gate_{temp_index}_{tail_index}_{vref_index}.dat "
                          f"{' '.join(vectors)}"]
    lines += [".endc", ".end"]
    return f"* gate charge of {pair.role} at {process}\n" + "\n".join(lines) + "\n", len(vectors)


def _read_charges(folder, tails, vrefs, temps, count, step):
    charges = {}
    for temp_index, temp in enumerate(temps):
        for tail_index, tail in enumerate(tails):
            for vref_index, vref in enumerate(vrefs):
                path = Path(folder) / f"gate_{temp_index}_{tail_index}_{vref_index}.dat"
                if not path.exists():
                    raise SweepError(f"{folder}: no sweep at {temp:g} C, {tail:g} A and "
                                     f"V_ref {vref:g} V")
                table = np.array(sweep._read_table(path, count))
                if len(table) != _steps(vref, step) + 1 or abs(table[-1, 0] - vref) > 1e-6:
                    raise SweepError(f"{path}: the sweep ends at {table[-1, 0]:g} V after "
                                     f"{len(table)} points, not at V_ref {vref:g} V")
                # ngspice's BSIM4 gives a pMOS charge with the nMOS sign
                charges[(temp, tail, vref)] = -float(np.sum(table[-1, 1:]) - np.sum(table[0, 1:]))
    return charges


def _capacitance_deck(kit, pair, load, process, tails, vrefs, temps, step):
    lines, _ = _stage(kit, pair, load, process, tails[0], "vc c 0 dc 0 ac 1")
    lines += [".control", f"foreach degrees {' '.join(f'{temp:.9g}' for temp in temps)}",
              "option temp=$degrees"]
    for tail_index, tail in enumerate(tails):
        lines.append(f"alter itail dc={tail:.9g}")
        for vref_index, vref in enumerate(vrefs):
            lines.append(f"alter vref dc={vref:.9g}")
            for point, voltage in enumerate(np.linspace(0.0, vref, _steps(vref, step) + 1)):
                lines += [f"alter vc dc={voltage:.9g}",
                          f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                          f"let farads = -imag(i(vc)) / (2 * pi * {AC_FREQUENCY:g})",
                          f"echo gatecap $degrees {tail_index} {vref_index} {point} "
                          f"{voltage:.9g} $&farads",
                          "destroy"]
    lines += ["end", ".endc", ".end"]
    return f"* gate capacitance of {pair.role} at {process}\n" + "\n".join(lines) + "\n"


_ROW = re.compile(r"^gatecap (\S+) (\d+) (\d+) (\d+) (\S+) (\S+)\s*$", re.M)


def _read_capacitances(output, name, tails, vrefs, temps, step):
    rows = _ROW.findall(output)
    expected = len(temps) * len(tails) * sum(_steps(vref, step) + 1 for vref in vrefs)
    if len(rows) != expected:
        raise SweepError(f"{name}: read {len(rows)} capacitances, expected {expected}")
    curves = {}
    for temp_text, tail_index, vref_index, point, voltage, farads in rows:
        try:
            curves.setdefault((temp_text, int(tail_index), int(vref_index)), []).append(
                (int(point), float(voltage), float(farads)))
        except ValueError:
            raise SweepError(f"{name}: unreadable capacitance row {temp_text} {tail_index} "
                             f"{vref_index} {point} {voltage} {farads}") from None
    charges = {}
    for temp in temps:
        for tail_index, tail in enumerate(tails):
            for vref_index, vref in enumerate(vrefs):
                where = f"{temp:g} C, {tail:g} A and V_ref {vref:g} V"
                curve = curves.get((f"{temp:.9g}", tail_index, vref_index))
                if curve is None or [row[0] for row in curve] != list(range(_steps(vref, step) + 1)):
                    raise SweepError(f"{name}: the capacitances at {where} are incomplete")
                voltages = np.array([row[1] for row in curve])
                farads = np.array([row[2] for row in curve])
                if not np.all(np.isfinite(farads)):
                    raise SweepError(f"{name}: a capacitance at {where} is not a number")
                charges[(temp, tail, vref)] = float(np.sum((farads[1:] + farads[:-1]) / 2
                                                           * np.diff(voltages)))
    return charges


def charges(kit, pair, load, process, tails, vrefs, temps, folder, step=None, method=None):
    """Charge into the pair's capacitor-side gates over a ramp from 0 V to each V_ref.

    pair and load are design.Part; tails (A) is a number or a list; vrefs
    in V; step is the V_C step of the sweep (V).  The charge is summed over
    every gate and finger.  Returns sweep.GatePoint rows.
    """
    method = _method(kit, method)
    step = step or STEPS[method]
    tails, vrefs, temps = _grid(kit, tails, vrefs, temps)
    name = f"gate_{pair.role}_{process}"
    if method == "charge":
        deck, count = _charge_deck(kit, pair, load, process, tails, vrefs, temps, step)

        # a run that stops early must not leave an earlier run's tables to be read
        for stale in Path(folder).glob("gate_*.dat"):
            stale.unlink()
        sweep.run_deck(kit, folder, name, deck)
        found = _read_charges(folder, tails, vrefs, temps, count, step)
    else:
        deck = _capacitance_deck(kit, pair, load, process, tails, vrefs, temps, step)
        output = sweep.run_deck(kit, folder, name, deck)
        found = _read_capacitances(output, name, tails, vrefs, temps, step)
    return [GatePoint(process, pair.role, pair.w, pair.l, pair.segments, pair.fingers,
                      load.role, load.w, load.l, load.segments, load.fingers, tail,
                      round(temp, 6), vref, found[(temp, tail, vref)])
            for temp in temps for tail in tails for vref in vrefs]


def ramp(kit, pair, load, process, tail, vref, temp, folder, rise=4e-6, hold=1e-6):
    """Charge through the source that ramps the capacitor-side gate from 0 V to vref (transient)."""
    _grid(kit, tail, [vref], [temp])
    if not rise > 0 or not hold > 0:
        raise SweepError(f"a ramp of {rise} s held for {hold} s is not a ramp")
    stop = rise + hold
    source = f"vc c 0 pwl(0 0 {rise:.6g} {vref:.9g} {stop:.6g} {vref:.9g})"
    lines, _ = _stage(kit, pair, load, process, tail, source, vref)
    lines += [f".options temp={temp:.9g}", ".control", f"tran {stop / 2000:.6g} {stop:.6g}",
              f"meas tran taken integ i(vc) from=0 to={stop:.6g}", ".endc", ".end"]
    name = f"ramp_{pair.role}_{process}"
    output = sweep.run_deck(kit, folder, name, f"* ramp into {pair.role} at {process}\n"
                            + "\n".join(lines) + "\n")
    found = re.findall(r"^taken\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise SweepError(f"{name}: no integral of the ramp current in the output")
    try:
        value = float(found[0])
    except ValueError:
        raise SweepError(f"{name}: ramp charge {found[0]!r} is not a number") from None

    # i(vc) flows from the circuit into the source
    return -value


def read(path):
    """Gate charge rows of a sweep file; a missing, garbled or non-finite file fails."""
    points = sweep.read_csv(path, "gate")
    for point in points:
        values = [getattr(point, name) for name in GATE_FIELDS]
        if not all(math.isfinite(value) for value in values if isinstance(value, float)):
            raise SweepError(f"{path}: a row at {point.process}, {point.temp} C and "
                             f"{point.vref} V is not finite")
    return points


@dataclass(frozen=True)
class GateCharge:
    """Gate charge on a (V_ref, temperature, tail) grid, linear between grid points."""
    process: str
    pair: Part
    load: Part
    vrefs: tuple
    temps: tuple
    tails: tuple
    table: tuple          # table[vref index][temp index][tail index], C

    def charge(self, vth, temp, tail=None):
        """Charge (C) taken by the capacitor-side gate over a ramp from 0 V to vth.

        tail may be left out when the grid has one tail current.
        """
        if tail is None:
            if len(self.tails) != 1:
                raise FitError(f"gate charge at {self.process}: swept at {len(self.tails)} "
                               f"tail currents, so the tail current must be given")
            tail = self.tails[0]
        values = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vth, temp, tail)))
        cells = []
        for axis, value, what, unit in zip((self.vrefs, self.temps, self.tails), values,
                                           ("V_TH", "temperature", "tail current"), ("V", "C", "A")):
            low, high = axis[0], axis[-1]
            margin = 1e-9 * max(abs(low), abs(high))
            inside = (value >= low - margin) & (value <= high + margin)
            if not np.all(inside):
                raise FitError(f"gate charge at {self.process}: {what} "
                               f"{value[~inside].flat[0]:g} {unit} is outside the swept "
                               f"{low:g} to {high:g} {unit}")
            cells.append(_cell(np.array(axis), value))
        table = np.array(self.table)
        total = np.zeros(values[0].shape)
        for corner in np.ndindex(2, 2, 2):
            weight = np.ones(values[0].shape)
            index = []
            for side, (lower, upper, fraction) in zip(corner, cells):
                weight = weight * (fraction if side else 1 - fraction)
                index.append(upper if side else lower)
            total = total + weight * table[tuple(index)]
        return float(total) if total.ndim == 0 else total


def _cell(axis, value):
    """Lower and upper grid index of each value and its fraction between them."""
    if len(axis) == 1:
        zero = np.zeros(value.shape, dtype=int)
        return zero, zero, np.zeros(value.shape)
    lower = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
    fraction = np.clip((value - axis[lower]) / (axis[lower + 1] - axis[lower]), 0.0, 1.0)
    return lower, lower + 1, fraction


def fit_charges(points):
    """One GateCharge per (process, pair, load) of the sweep rows."""
    groups = {}
    for point in points:
        pair = Part(point.role, point.w, point.l, point.segments, point.fingers)
        load = Part(point.load_role, point.load_w, point.load_l, point.load_segments,
                    point.load_fingers)
        groups.setdefault((point.process, pair, load), []).append(point)
    fitted = {}
    for key, group in groups.items():
        where = f"gate charge of {key[1].role} {key[1].w}/{key[1].l} at {key[0]}"
        vrefs = sorted({point.vref for point in group})
        temps = sorted({point.temp for point in group})
        tails = sorted({point.tail for point in group})
        if len(vrefs) < 2 or len(temps) < 2:
            raise FitError(f"{where}: needs two V_ref values and two temperatures at least")
        found = {}
        for point in group:
            spot = (point.vref, point.temp, point.tail)
            if spot in found:
                raise FitError(f"{where}: two rows at {point.vref} V, {point.temp} C "
                               f"and {point.tail} A")
            if not math.isfinite(point.charge):
                raise FitError(f"{where}: the charge at {point.vref} V and {point.temp} C "
                               f"is not finite")
            found[spot] = point.charge
        if len(found) != len(vrefs) * len(temps) * len(tails):
            raise FitError(f"{where}: {len(found)} rows do not fill the {len(vrefs)} by "
                           f"{len(temps)} by {len(tails)} grid")
        table = tuple(tuple(tuple(found[(vref, temp, tail)] for tail in tails) for temp in temps)
                      for vref in vrefs)
        fitted[key] = GateCharge(*key, tuple(vrefs), tuple(temps), tuple(tails), table)
    return fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.sizing.gatecharge")
    parser.add_argument("kit")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--vref", type=float, required=True, help="threshold-side gate (V)")
    parser.add_argument("--temps", type=float, nargs="+", default=[-40.0, 27.0, 125.0])
    parser.add_argument("--tail", type=float, help="tail current (A); the design's by default")
    parser.add_argument("--cap", type=float, help="timing capacitor (F), for the ratio")
    parser.add_argument("--vth", type=float, help="threshold (V), for the ratio")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        settings = read_toml(f"design/{args.kit}/sizing.toml", "sizing inputs")["design"]
        pair = read_part(settings["devices"], "pair")
        mirror = read_part(settings["devices"], "load")
        tail = args.tail or settings["tail_units"] * settings["unit_current"]
        folder = Path("build") / "gatecharge" / args.kit
        points = charges(kit, pair, mirror, args.process, tail, [args.vref], args.temps,
                         folder / f"{args.process}_sweep")
        print(f"{kit.name} {args.process}: {pair.role} {pair.w:g}/{pair.l:g} um, "
              f"{pair.segments} gates, {pair.fingers} fingers, tail {tail * 1e9:.1f} nA, "
              f"V_ref {args.vref:g} V, {_method(kit, None)} method")
        ratio = args.cap is not None and args.vth is not None
        print("temp (C)  charge (fC)  transient (fC)" + ("  of C V_TH" if ratio else ""))
        for index, point in enumerate(points):
            transient = ramp(kit, pair, mirror, args.process, tail, args.vref, point.temp,
                             folder / f"{args.process}_ramp_{index}")
            line = f"{point.temp:8g}  {point.charge * 1e15:11.3f}  {transient * 1e15:14.3f}"
            if ratio:
                line += f"  {point.charge / (args.cap * args.vth):9.2%}"
            print(line)
        return 0
    except (KitError, SweepError, FitError, SizingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
