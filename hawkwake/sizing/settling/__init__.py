"""Settling of the bias reference after the start-up leg lets go.

The gate line of the bias mirror is the slow node of the reference.  The
input diode charges it with reference_units unit currents and the follower
discharges it with I_R = V_GS1 / R, so

    C_line dV_SG/dt = I_R(V_SG) - reference_units I_U(V_SG)

with the M1 loop taken as settled, so that M1 carries one unit.

The mirror units run in moderate inversion, where the channel holds much
less charge than the strong-inversion 2/3 of the gate area times cox.  The
gate capacitance is therefore taken from the EKV channel charge at the
unit's inversion level, for each of the three ways a device sits on the
line: a saturated output, the diode (whose drain takes its share of the
channel charge back to the line) and a dummy with no drain-source voltage.
"""

import math
import re
from dataclasses import dataclass, replace

import numpy as np

from hawkwake.primitives import mirror
from hawkwake.sizing import design as equations
from hawkwake.sizing import sweep
from hawkwake.sizing.design import DesignError
from hawkwake.sizing.inputs import corners, worst

TOLERANCES = (0.05, 0.01)


def gate_factors(inversion):
    """Gate capacitance over area times cox: (saturated, diode, no drain-source voltage).

    These tend to 2/3, 2/5 and 1 in strong inversion.  The depletion charge
    under the channel and the overlaps are left out.
    """
    charge = np.sqrt(0.25 + np.asarray(inversion, dtype=float)) - 0.5
    per_volt = 2 * charge / (2 * charge + 1)
    saturated = per_volt * ((2 / 3) * charge ** 2 + (4 / 3) * charge + 0.5) / (charge + 1) ** 2
    drain = per_volt * ((4 / 15) * charge ** 3 + 0.8 * charge ** 2 + (2 / 3) * charge + 1 / 6) \
        / (charge + 1) ** 3
    return saturated, saturated - drain, per_volt


def mirror_table(design):
    outputs = {"IM1": 1, "ITH": 1, "ICHA": 1, "ICHB": 1, "ITAILA": design.tail_units,
               "ITAILB": design.tail_units, "ISTA": design.starve_units,
               "ISTB": design.starve_units}
    return {"device": design.unit.role, "w": design.unit.w, "l": design.unit.l,
            "inputs": design.reference_units, "outputs": outputs}


def output_units(design):
    return sum(mirror_table(design)["outputs"].values())


def dummies(kit, design):
    """Dummy fingers of the drawn bias mirror: (count, finger width in um).

    A kit without layout rules has no drawn mirror yet, so it is given the
    two dummies of a single group, which is the fewest the mirror draws.
    """
    table = mirror_table(design)
    counts = [("IN", table["inputs"])] + list(table["outputs"].items())
    width = design.unit.w / mirror.fingers_per_unit(counts)
    if not kit.rules:
        return 2, width
    cell = mirror.from_table(kit, "bias_mirror", table)
    device = kit.device(design.unit.role)
    islands = [rect for rect in cell.drawing.rects if rect.layer == device.diff_layer]
    return len(islands) - len(cell.fingers), width


def _line(kit, design, models, temp, dummy):
    """Gate-line capacitance as a function of the unit current."""
    unit_model = equations.model(models, design.unit)
    count, width = dummy
    unit_gate = equations.gate(kit, design.unit)
    dummy_gate = count * kit.device(design.unit.role).cox * width * design.unit.l
    junctions = equations.drain(kit, replace(design.unit, fingers=design.unit.fingers
                                             * design.reference_units)) \
        + equations.drain(kit, design.follower)

    def capacitance(current):
        saturated, diode, linear = gate_factors(
            unit_model.inversion(np.asarray(current, dtype=float) / design.unit.fingers, temp))
        return unit_gate * (output_units(design) * saturated + design.reference_units * diode) \
            + dummy_gate * linear + junctions

    return capacitance


def final_unit_current(design, models, temp):
    return float(equations.reference(design, models, temp)[0]) / design.reference_units


def line_capacitance(kit, design, models, temp, current=None):
    """Gate-line capacitance (F) of the drawn mirror at a unit current (A).

    The current defaults to the running point of the reference.  The drains
    of the diode and the follower are added as junctions.
    """
    if current is None:
        current = final_unit_current(design, models, float(temp))
    return _line(kit, design, models, float(temp), dummies(kit, design))(current)


@dataclass
class Loop:
    """The reference loop reduced to the gate line, at one corner and temperature."""
    final: float                # unit current at the running point, A
    farads: float               # line capacitance at the running point
    conductance: float          # restoring current over V_SG error near the running point
    rate: object                # unit-current error (A) -> dt / d ln(error)

    @property
    def time_constant(self):
        return self.farads / self.conductance

    def time(self, start, end, steps):
        """Time for the unit-current error to fall from start to end (A)."""
        logs = np.linspace(math.log(start), math.log(end), steps + 1)
        return float(-np.trapezoid(self.rate(np.exp(logs)), logs))


def loop(kit, design, models, temp):
    temp = float(temp)
    unit_model = equations.model(models, design.unit)
    m1 = equations.model(models, design.m1)
    i_ref, _, ohms = equations.reference(design, models, temp)
    final = float(i_ref) / design.reference_units
    ohms = float(ohms)
    capacitance = _line(kit, design, models, temp, dummies(kit, design))

    def transconductance(current):
        return current * unit_model.gm_over_id(current / design.unit.fingers, temp)

    farads = float(capacitance(final))
    gm1 = final * float(m1.gm_over_id(final / design.m1.fingers, temp))
    conductance = float(transconductance(final)) * (design.reference_units - 1 / (ohms * gm1))
    if not conductance > 0:
        raise DesignError(f"the reference does not restore near its running point "
                          f"({conductance:.3g} S)")

    def rate(error):
        # dt = C dV_SG / pull = C dI / (gm_U pull), and dI = -error d(ln error)
        current = final - error
        pull = m1.vgs(current / design.m1.fingers, temp).clip(min=0.0) / ohms \
            - design.reference_units * current
        if not np.all(pull > 0):
            stall = float(current[np.argmax(~(pull > 0))])
            raise DesignError(f"the reference stalls at a unit current of {stall:.3g} A, "
                              f"below its running point of {final:.3g} A")
        return capacitance(current) * error / (transconductance(current) * pull)

    return Loop(final, farads, conductance, rate)


def _number(value, what):
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DesignError(f"{what} must be a number, not {value!r}") from None


def _check_handover(handover):
    handover = _number(handover, "the hand-over")
    if not 0.0 < handover < 1.0:
        raise DesignError(f"the hand-over must lie between 0 and 1 of the final current, "
                          f"not {handover}")
    return handover


def settling(kit, design, models, temp, handover, steps=2000):
    """Times (s) for the unit current to come within 5 % and 1 % of its final value.

    The start-up leg lets go with the unit current at handover times its
    final value.  The loop has one state, so the time to reach a unit
    current is the integral of C_line dV_SG over the restoring current,
    taken here in the log of the current error with a fixed count of steps.
    """
    handover = _check_handover(handover)
    reduced = loop(kit, design, models, temp)
    times = {}
    for tolerance in TOLERANCES:
        # a hand-over on the tolerance itself counts as inside it
        if 1 - handover <= tolerance * (1 + 1e-9):
            times[tolerance] = 0.0
        else:
            times[tolerance] = reduced.time((1 - handover) * reduced.final,
                                            tolerance * reduced.final, steps)
    return {"line capacitance": reduced.farads, "restoring conductance": reduced.conductance,
            "time constant": reduced.time_constant, "final unit current": reduced.final,
            "handover": handover, "to 5 %": times[0.05], "to 1 %": times[0.01]}


def handover_for(kit, design, models, temp, budget, tolerance=0.01, lowest=0.1, steps=4000):
    """The least hand-over from which the unit current is within tolerance after budget (s).

    A hand-over inside the tolerance takes no time, so one is always found.
    The search starts at lowest, which is returned when even that meets the
    budget.
    """
    budget = _number(budget, "the start-up budget")
    if not (math.isfinite(budget) and budget > 0):
        raise DesignError(f"the start-up budget must be a positive time, not {budget}")
    if not 0.0 < tolerance < 1.0 - lowest:
        raise DesignError(f"the tolerance {tolerance} must lie between 0 and {1 - lowest:g}")
    reduced = loop(kit, design, models, temp)
    logs = np.linspace(math.log(tolerance * reduced.final), math.log((1 - lowest) * reduced.final),
                       steps + 1)
    rate = reduced.rate(np.exp(logs))
    elapsed = np.concatenate([[0.0], np.cumsum(np.diff(logs) * (rate[1:] + rate[:-1]) / 2)])
    if elapsed[-1] <= budget:
        return lowest
    error = math.exp(float(np.interp(budget, elapsed, logs)))
    return 1 - error / reduced.final


# transient of the reference loop

MEASURES = ("final", "late", "start", "peak", "to5", "to1", "out_final", "out_to5", "out_to1")


def device_lines(kit, name, part, drain, gate, source, body, w=None):
    """Instance lines of a part: fingers in parallel, each a series stack of equal gates."""
    lines = []
    for finger in range(part.fingers):
        chain = [drain] + [f"{name}_{finger}_{k}" for k in range(1, part.segments)] + [source]
        for k in range(part.segments):
            lines.append(kit.spice.instance(f"{name}_{finger}_{k}", part.role,
                                            (chain[k], gate, chain[k + 1], body),
                                            w=w or part.w, l=part.l / part.segments))
    return lines


def _mirror_lines(kit, design, leg, out):
    """Every mirror unit and dummy with its gate on the line, the M1-leg unit into leg."""
    unit = design.unit
    lines = device_lines(kit, "mdiode", replace(unit, fingers=unit.fingers * design.reference_units),
                   "line", "line", "vdd", "vdd")
    lines += device_lines(kit, "mleg", unit, leg, "line", "vdd", "vdd")
    lines += device_lines(kit, "mout", replace(unit, fingers=unit.fingers * (output_units(design) - 1)),
                    out, "line", "vdd", "vdd")
    count, width = dummies(kit, design)
    lines += device_lines(kit, "mdummy", replace(unit, fingers=count), "vdd", "line", "vdd", "vdd",
                    w=width)
    return lines


def transient_deck(kit, design, models, temp, handover, stop, process="tt", res="typ",
                   cap="typ"):
    """The reference loop with every mirror unit and dummy on the gate line.

    Only the gate line is set at the start, so the operating point before
    the release solves the M1 loop around it.  The outputs other than the
    M1 leg sink into mid-supply, where they stay saturated.
    """
    unit_model = equations.model(models, design.unit)
    start = handover * final_unit_current(design, models, temp)
    vsg = float(unit_model.vgs(start / design.unit.fingers, temp))
    vdd = kit.vdd

    lines = [f"* reference loop settling from {handover:g} of the unit current, "
             f"{process} {temp:g} C", kit.spice.header(process, res, cap),
             f"vdd vdd 0 dc {vdd}", f"vout out 0 dc {vdd / 2:.6g}", "vleg leg g 0"]
    lines += _mirror_lines(kit, design, "leg", "out")
    lines += device_lines(kit, "mfollow", design.follower, "line", "g", "vr", "0")
    lines += device_lines(kit, "mone", design.m1, "g", "vr", "0", "0")
    resistor = kit.device(design.resistor)
    nodes = ["vr"] + [f"r{k}" for k in range(1, design.strips)] + ["0"]
    for k in range(design.strips):
        lines.append(kit.spice.instance(f"strip{k}", design.resistor,
                                        (nodes[k], nodes[k + 1], "0"),
                                        w=resistor.w_min, l=design.strip_length))
    lines += [f".temp {temp:g}", f".ic v(line)={vdd - vsg:.6g}", ".control",
              f"tran {stop / 4000:.4g} {stop:.4g} 0 {stop / 4000:.4g}",
              f"meas tran final find i(vleg) at={0.99 * stop:.4g}",
              f"meas tran late find i(vleg) at={0.8 * stop:.4g}",
              "meas tran start find i(vleg) at=0",
              "meas tran peak max i(vleg)",
              f"meas tran out_final find i(vout) at={0.99 * stop:.4g}"]
    for name, vector in (("", "i(vleg)"), ("out_", "i(vout)")):
        lines += [f"let {name}level5 = 0.95 * {name}final",
                  f"let {name}level1 = 0.99 * {name}final",
                  f"meas tran {name}to5 when {vector}=$&{name}level5 rise=1",
                  f"meas tran {name}to1 when {vector}=$&{name}level1 rise=1"]
    lines += [f"echo settling {name} $&{name}" for name in MEASURES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_measures(output, names=MEASURES):
    """The echoed measurements of a run; a missing or garbled one fails."""
    found = {}
    for name, text in re.findall(r"^settling (\w+) (\S+)\s*$", output, re.M):
        try:
            found[name] = float(text)
        except ValueError:
            raise sweep.SweepError(f"measurement {name} reads {text!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise sweep.SweepError(f"no measurement of {', '.join(missing)} in the ngspice output")
    for name in names:
        if not math.isfinite(found[name]):
            raise sweep.SweepError(f"measurement {name} is {found[name]}")
    return {name: found[name] for name in names}


def transient(kit, design, models, folder, temp=27.0, handover=0.5, process="tt", res="typ",
              cap="typ", length=20):
    """Simulated settling of the M1-leg current, run for length hand time constants.

    Times are from the release of the line and fractions are of the current
    at the end of the run, which must itself have settled.
    """
    hand = settling(kit, design, models, temp, handover)
    stop = length * hand["time constant"]
    deck = transient_deck(kit, design, models, temp, handover, stop, process, res, cap)
    found = read_measures(sweep.run_deck(kit, folder, "settling", deck))
    if not found["final"] > 0 or abs(found["late"] / found["final"] - 1) > 1e-3:
        raise sweep.SweepError(f"the M1-leg current has not settled by {stop:.3g} s "
                               f"({found['late']:.4g} A and {found['final']:.4g} A)")
    return {"to 5 %": found["to5"], "to 1 %": found["to1"],
            "outputs to 5 %": found["out_to5"], "outputs to 1 %": found["out_to1"],
            "start": found["start"] / found["final"],
            "overshoot": found["peak"] / found["final"] - 1,
            "final unit current": found["final"], "stop": stop}


LINE_MEASURES = ("current", "admittance")


def line_deck(kit, design, models, temp, frequency, process="tt", res="typ", cap="typ"):
    """The mirror and the follower drain with the gate line held at its running point.

    The line carries a small signal at one frequency, and the follower's gate
    and source sit at their running voltages, so the loop is open and the
    line's current is its capacitance alone, with the diode's conductance.
    """
    final = final_unit_current(design, models, temp)
    vsg = float(equations.model(models, design.unit).vgs(final / design.unit.fingers, temp))
    vgs1 = float(equations.model(models, design.m1).vgs(final / design.m1.fingers, temp))
    follower = equations.model(models, design.follower)
    gate = vgs1 + float(follower.vgs_body(design.reference_units * final
                                          / design.follower.fingers, temp, vgs1))
    vdd = kit.vdd
    lines = [f"* gate line capacitance at the running point, {process} {temp:g} C",
             kit.spice.header(process, res, cap), f"vdd vdd 0 dc {vdd}",
             f"vline line 0 dc {vdd - vsg:.6g} ac 1", f"vout out 0 dc {vdd / 2:.6g}",
             f"vg g 0 dc {gate:.6g}", f"vr vr 0 dc {vgs1:.6g}"]
    lines += _mirror_lines(kit, design, "out", "out")
    lines += device_lines(kit, "mfollow", design.follower, "line", "g", "vr", "0")
    lines += [f".temp {temp:g}", ".control", f"ac lin 1 {frequency:g} {frequency:g}",
              "let current = -real(i(vline))", "let admittance = -imag(i(vline))",
              "echo settling current $&current", "echo settling admittance $&admittance",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated_line(kit, design, models, folder, temp=27.0, frequency=1e3, process="tt",
                   res="typ", cap="typ"):
    """Gate-line capacitance (F) from the kit devices, read from the line's AC current."""
    deck = line_deck(kit, design, models, temp, frequency, process, res, cap)
    found = read_measures(sweep.run_deck(kit, folder, "line", deck), LINE_MEASURES)
    if not found["admittance"] > 0:
        raise sweep.SweepError(f"the gate line reads {found['admittance']:.3g} S of "
                               f"susceptance, not a capacitance")
    return found["admittance"] / (2 * math.pi * frequency)


# every corner of the limits file

@dataclass
class CornerSettling:
    corner: object                # inputs.Corner
    figures: dict                 # hand-over -> settling() figures
    handover: float               # least hand-over that meets the budget to 1 %


def corner_table(kit, fits, design, limits, handovers=(0.5, 0.95), *, budget):
    """Hand settling at every corner of the limits file, with the hand-over the budget needs."""
    rows = []
    for corner in corners(limits):
        models = fits.models(corner.process, corner.res, corner.cap, design.resistor)
        figures = {handover: settling(kit, design, models, corner.temp, handover)
                   for handover in handovers}
        rows.append(CornerSettling(corner, figures,
                                   handover_for(kit, design, models, corner.temp, budget)))
    return rows


def required_handover(rows):
    """The corner that needs the latest hand-over: (corner name, hand-over)."""
    return worst({row.corner.name: row.handover for row in rows})
