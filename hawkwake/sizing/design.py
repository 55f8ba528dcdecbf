"""Hand equations of the current-mode relaxation oscillator.

The reference forces V_GS1 across R, so its resistor leg carries
I_R = V_GS1 / R.  Every other branch is a whole number of mirror units of
I_U = I_R / reference_units.  M1 carries one unit, the threshold diode M2
one unit, each charging branch one unit and each comparator tail
tail_units units.  The half period is Q / I_CH + t_d, where the timing
charge Q is (C + C_X) V_TH plus the charge that the comparator's
capacitor-side gate takes, and the charging current I_CH is the unit less
the off reset switch's leakage.

Every function takes temperatures as a number or an array.
"""

import math
from dataclasses import dataclass

import numpy as np

from hawkwake.sizing.fit import FitError, thermal_voltage


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """A device of the design: one of the swept sizes, with parallel fingers."""
    role: str
    w: float
    l: float
    segments: int = 1
    fingers: int = 1

    @property
    def key(self):
        return (self.role, self.w, self.l, self.segments)

    @property
    def area(self):
        return self.w * self.l * self.fingers


@dataclass(frozen=True)
class Design:
    unit: Part               # bias mirror unit, pMOS
    m1: Part                 # reference nMOS
    m2: Part                 # threshold diode, same size as m1, own finger count
    follower: Part           # nMOS that feeds the resistor leg
    pair: Part               # comparator input device, pMOS, per side
    load: Part               # comparator mirror load, nMOS, per side
    logic_n: Part            # output stage and latch nMOS
    logic_p: Part            # output stage and latch pMOS
    resistor: str
    strip_length: float      # um
    strips: int
    capacitor: str
    cap_unit: float          # um, side of a square unit
    cap_units: int           # per capacitor
    reference_units: int
    tail_units: int
    starve_units: int
    unit_current: float      # A, target at tt and 27 C
    load_cap: float = 50e-15
    startup_off_current: float = 5e-9


@dataclass(frozen=True)
class Timing:
    """What loads a timing node and the gate line besides the drawn capacitor."""
    drains: tuple = ()             # Parts with a drain on the timing node
    routing: float = 0.0           # F, wiring of the timing node
    gate_charge: object = None     # GateCharge of the comparator pair
    switch_leak: object = None     # Leak of the off reset switch at V_TH
    injector_leak: object = None   # Leak of the off start-up injector on the gate line


@dataclass(frozen=True)
class Models:
    """Fitted models of one process corner with its resistor and capacitor corner."""
    mos: dict                # Part.key -> fit.Mos
    resistor: object         # fit.Resistor of the chosen role
    capacitor: object        # fit.Capacitor of the chosen role
    timing: Timing = Timing()


def model(models, part):
    try:
        return models.mos[part.key]
    except KeyError:
        raise DesignError(f"no fitted model for {part.role} {part.w}/{part.l} "
                          f"in {part.segments} gates; add the size to the sweep") from None


def _leak(leak, temp):
    if leak is None:
        return 0.0
    try:
        return leak.current(temp)
    except FitError as error:
        raise DesignError(str(error)) from None


def injector_leak(models, temp):
    return _leak(models.timing.injector_leak, temp)


def reference(design, models, temp, iterations=60):
    """Solve I_R = V_GS1(unit) / R; returns I_R, V_GS1 and R.

    The input diode carries I_R and the off injector's leakage, so the unit
    is (I_R + I_leak) / reference_units.
    """
    m1 = model(models, design.m1)
    temp = np.asarray(temp, dtype=float)
    ohms = design.strips * models.resistor.ohms(design.strip_length, temp)
    leak = injector_leak(models, temp)
    current = np.full_like(temp, design.unit_current * design.reference_units)
    for _ in range(iterations):
        unit = (current + leak) / design.reference_units
        vgs1 = m1.vgs(unit / design.m1.fingers, temp)
        updated = vgs1 / ohms
        if not np.all(updated > 0):
            raise DesignError("the reference has no operating point with current in it")
        if np.all(np.abs(updated - current) < 1e-7 * current):
            return updated, vgs1, ohms
        current = updated
    raise DesignError("the reference did not settle")


def gate(kit, part):
    return kit.device(part.role).cox * part.w * part.l * part.fingers


def drain(kit, part):
    return kit.device(part.role).drain_cap * part.w * part.fingers


def delay(kit, design, models, temp, vdd, unit, slope):
    """Comparator and output-stage delay for a capacitor ramp of slope V/s.

    The pair pushes gm * ramp * t into its output node from the level where
    the mirror's output device leaves triode, until the node reaches the gate
    voltage at which the stage's input device sinks the starving current.
    Near the pair's common source its reverse current takes part of that push.

    Each starved source of the stage idles in triode with its drain at the
    supply, so the stage first has to pull that source's channel charge out
    of x.  The latch input then rises on the charge left on its own starved
    rail after the crowbar of the q inverter, and at the starving current
    beyond it.  The times run to half the supply at the latch input.

    Returns the comparator time, the stage time and the ramp's rise above
    V_TH over both.
    """
    temp = np.asarray(temp, dtype=float)
    thermal = thermal_voltage(temp)
    pair, logic_n, source = (model(models, part) for part in
                             (design.pair, design.logic_n, design.unit))
    half = design.tail_units * unit / 2
    starve = design.starve_units * unit
    per_side = half / design.pair.fingers
    per_input = starve / design.logic_n.fingers

    def logic_current(vgs):
        level = logic_n.inversion(per_input, temp)
        lift = np.exp((vgs - logic_n.vgs(per_input, temp)) / (2 * logic_n.n * thermal))
        return starve / level * np.log1p(np.expm1(np.sqrt(level)) * lift) ** 2

    # ramp at the pair; the common source follows half of it, so about a quarter
    # of the pair's gate oxide loads the capacitor
    ramp = slope / (1 + slope * gate(kit, design.pair) / (4 * unit))
    push = pair.gm_over_id(per_side, temp) * half * ramp

    # output node; the stage's input and hold gates sit below threshold and count
    # as one gate's oxide together
    node = drain(kit, design.pair) + drain(kit, design.load) + gate(kit, design.logic_n) + 2e-15
    start = thermal * (1 + np.log(np.maximum(half / np.sqrt(node * thermal * push), 1.0)))
    trip = logic_n.vgs(per_input, temp)

    # pair's reverse current near its common source
    vth = model(models, design.m2).vgs(unit / design.m2.fingers, temp)
    common = vth + pair.vgs(per_side, temp)
    forward = pair.inversion(per_side, temp)
    knee = np.expm1(np.sqrt(forward))
    reverse = np.log1p(knee * np.exp(-(common - trip) / (2 * thermal))) ** 2
    held = half * reverse / forward / push
    rising = np.sqrt(2 * node * np.maximum(trip - start, 0.0) / push)
    comparator = held + np.hypot(held, rising)

    # slew at the trip, no lower than a rise of one n U_T from rest
    scale = 1 / logic_n.gm_over_id(per_input, temp)
    slew = push * np.maximum(np.hypot(held, rising), np.sqrt(2 * node * scale / push)) / node

    # x source's channel charge between triode and saturation
    level = source.inversion(unit / design.unit.fingers, temp)
    sheet = np.sqrt(0.25 + level) - 0.5
    remaining = sheet * (2 * sheet / 3 + 0.5) / (sheet + 1)
    reservoir = (design.starve_units * design.unit.fingers * 2 * source.n * thermal
                 * kit.device(design.unit.role).cox * design.unit.w * design.unit.l
                 * (sheet - remaining))
    x_node = design.starve_units * drain(kit, design.unit) + 2 * drain(kit, design.logic_n) \
        + gate(kit, design.logic_n) + gate(kit, design.logic_p)
    charge = reservoir + x_node * vdd / 2
    growth = slew / scale
    shed = np.log1p(growth * charge / starve) / growth

    # out stalls where the reverse current meets the push, which caps the pull-down of x
    stalled = forward * np.minimum(push * (comparator + shed) / half, 0.999)
    ceiling = common + 2 * thermal * np.log(np.expm1(np.sqrt(stalled)) / knee)
    excess = np.maximum(np.minimum(growth * charge, logic_current(ceiling) - starve), 1e-12)
    transit = x_node * vdd / 2 / excess

    # latch input
    crowbar = logic_current(vdd / 2) * transit
    latch_input = 2 * gate(kit, design.logic_n) + gate(kit, design.logic_p) \
        + drain(kit, design.logic_n) + drain(kit, design.logic_p) + 2e-15
    left = np.maximum(reservoir - crowbar, 0.0)
    stage = shed + transit + np.maximum(latch_input * vdd / 2 - left, 0.0) / starve
    return comparator, stage, (comparator + stage) * ramp


def current_at(part_model, vgs, temp, fingers):
    """Drain current of a fitted device at a gate-source voltage (bisection in log)."""
    low, high = 1e-15, 1e-2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if float(part_model.vgs(middle, temp)) < vgs:
            low = middle
        else:
            high = middle
    return fingers * math.sqrt(low * high)


def latch_charge(kit, design, models, temp, vdd, unit):
    """Charge of one latch trip: the switched gates plus the crowbar.

    While the starved stage drives a latch input across mid-rail, a NOR
    pull-up fights the input device for about half of that edge.
    """
    switched = 4 * (gate(kit, design.logic_n) + gate(kit, design.logic_p)
                    + drain(kit, design.logic_n) + drain(kit, design.logic_p)) * vdd
    latch_input = gate(kit, design.logic_n) + gate(kit, design.logic_p) \
        + drain(kit, design.logic_n) + drain(kit, design.logic_p) + 2e-15
    edge = latch_input * vdd / (design.starve_units * unit)
    peak = min(current_at(model(models, design.logic_n), vdd / 2, temp, design.logic_n.fingers),
               current_at(model(models, design.logic_p), vdd / 2, temp, design.logic_p.fingers))
    crowbar = peak * edge / 2
    return switched + crowbar, crowbar


@dataclass
class Point:
    """Predicted figures at one corner and supply, over temperature."""
    temp: object
    vdd: float
    i_ref: object
    unit: object
    vgs1: object
    vth: object
    ohms: object
    farads: float            # drawn timing capacitor
    extra_farads: float      # drains and routing on the timing node
    gate_charge: object      # into the comparator gate from 0 V to V_TH
    charge: object           # the whole timing charge Q
    i_charge: object         # charging current, the unit less the switch's leakage
    half_period: object
    period: object
    t_d: object
    t_stage: object
    overshoot: object


def gate_charge(design, models, temp, vth, unit):
    fitted = models.timing.gate_charge
    if fitted is None:
        return np.zeros_like(np.asarray(vth, dtype=float))
    if (fitted.pair, fitted.load) != (design.pair, design.load):
        raise DesignError(f"the gate charge was swept for {fitted.pair} on {fitted.load}, "
                          f"not for the design's comparator")
    try:
        return fitted.charge(vth, temp, design.tail_units * unit)
    except FitError as error:
        raise DesignError(str(error)) from None


def evaluate(kit, design, models, temp, vdd):
    i_ref, vgs1, ohms = reference(design, models, temp)
    unit = (i_ref + injector_leak(models, temp)) / design.reference_units
    vth = model(models, design.m2).vgs(unit / design.m2.fingers, temp)
    farads = design.cap_units * models.capacitor.farads(design.cap_unit, design.cap_unit)
    extra = models.timing.routing + sum(drain(kit, part) for part in models.timing.drains)
    taken = gate_charge(design, models, temp, vth, unit)
    charge = (farads + extra) * vth + taken
    i_charge = unit - _leak(models.timing.switch_leak, temp)
    if not np.all(i_charge > 0):
        raise DesignError("the reset switch leaks more than the charging current")

    # delay() loads the ramp with the pair's gate itself
    slope = i_charge / (farads + extra)
    t_comparator, t_stage, overshoot = delay(kit, design, models, temp, vdd, unit, slope)
    t_d = t_comparator + t_stage
    half = charge / i_charge + t_d
    return Point(temp, vdd, i_ref, unit, vgs1, vth, ohms, farads, extra, taken, charge, i_charge,
                 half, 2 * half, t_d, t_stage, overshoot)


def headroom(kit, design, models, temp, vdd):
    """Margin above saturation of every stack (V)."""
    point = evaluate(kit, design, models, temp, vdd)
    unit_model = model(models, design.unit)
    follower, pair, load = (model(models, design.follower), model(models, design.pair),
                            model(models, design.load))
    unit_sat = unit_model.vdsat(point.unit, temp)
    follower_i = point.i_ref / design.follower.fingers
    tail = design.tail_units * point.unit
    vsg_pair = pair.vgs(tail / 2 / design.pair.fingers, temp)
    peak = point.vth + point.overshoot
    return {
        "resistor leg: mirror diode, follower, V_GS1":
            vdd - unit_model.vgs(point.unit, temp) - point.vgs1 - follower.vdsat(follower_i, temp),
        "M1 leg: mirror source, follower V_GS, V_GS1":
            vdd - point.vgs1 - follower.vgs_body(follower_i, temp, point.vgs1) - unit_sat,
        "charging source at the trip point": vdd - peak - unit_sat,
        "threshold source": vdd - point.vth - unit_sat,
        "comparator tail at the trip point": vdd - peak - vsg_pair - unit_sat,
        "comparator pair at the trip point":
            peak + vsg_pair - load.vgs(tail / 2 / design.load.fingers, temp)
            - pair.vdsat(tail / 2 / design.pair.fingers, temp),
    }


def supply(kit, design, models, temp, vdd):
    """Average supply current by branch (A)."""
    point = evaluate(kit, design, models, temp, vdd)
    charge, _ = latch_charge(kit, design, models, temp, vdd, float(point.unit))
    stage_charge = design.starve_units * point.unit * point.t_stage
    buffer = design.load_cap + 4 * (gate(kit, design.logic_n) + gate(kit, design.logic_p))
    return {
        "reference, resistor leg": point.i_ref,
        "reference, M1 leg": point.unit,
        "threshold branch": point.unit,
        "charging branches": 2 * point.unit,
        "comparator tails": 2 * design.tail_units * point.unit,
        "output stages during edges": 2 * 2 * stage_charge / point.period,
        "latch, two trips a period": 2 * charge / point.period,
        "buffer and load": buffer * vdd / point.period,
        "start-up leg when off": design.startup_off_current,
    }


def spread(kit, part):
    """Threshold (V) and current-factor sigma of a whole part.

    Every gate of a series stack and every finger draws its own sample, so
    both shrink with the square root of their count.
    """
    vt, beta = kit.spice.mismatch(part.role, part.w, part.l / part.segments)
    count = math.sqrt(part.segments * part.fingers)
    return vt / count, beta / count


def mismatch(kit, design, models, temp):
    """Relative sigma of the period by matched group, and of one mirror unit."""
    point = evaluate(kit, design, models, temp, kit.vdd)
    unit_current, vth, vgs1 = float(point.unit), float(point.vth), float(point.vgs1)

    def gm_id(part, current):
        return float(model(models, part).gm_over_id(current / part.fingers, temp))

    def current_error(part, current):
        vt, beta = spread(kit, part)
        return math.hypot(gm_id(part, current) * vt, beta)

    def voltage_error(part, current):
        vt, beta = spread(kit, part)
        return math.hypot(vt, beta / gm_id(part, current))

    one_unit = current_error(design.unit, unit_current)
    tail = design.tail_units * unit_current
    groups = {
        # each half period follows its own charging unit against the resistor-leg diode
        "charging mirror": one_unit * math.sqrt(0.5 + 1.0 / design.reference_units),
        "M1 against M2": math.hypot(voltage_error(design.m1, unit_current) / vgs1,
                                    voltage_error(design.m2, unit_current) / vth),
        "M1 and M2 unit currents": math.hypot(one_unit / (gm_id(design.m1, unit_current) * vgs1),
                                              one_unit / (gm_id(design.m2, unit_current) * vth)),
    }
    # one comparator per half period, so the two offsets average
    pair_v = voltage_error(design.pair, tail / 2)
    load_v = voltage_error(design.load, tail / 2) * gm_id(design.load, tail / 2) \
        / gm_id(design.pair, tail / 2)
    offset = math.sqrt(2) * math.hypot(pair_v, load_v)
    groups["comparator offset"] = offset / vth / math.sqrt(2)
    total = math.sqrt(sum(value ** 2 for value in groups.values()))
    return total, groups, one_unit


def area(kit, design):
    """Drawn area of the parts (um2), before the block's routing."""
    resistor = kit.device(design.resistor)
    pitch = resistor.w_min + kit.rules.get("poly_res_space", 0.0)
    heads = 2 * kit.rules.get("poly_res_head", 0.0)
    side = math.ceil(math.sqrt(2 * design.cap_units)) + 2
    units = design.reference_units + 4 + 2 * design.tail_units + 2 * design.starve_units + 2
    return {
        "timing resistor": (design.strips + 2) * pitch * (design.strip_length + heads),
        "timing capacitors": (side * (design.cap_unit + 2.0)) ** 2,
        "bias mirror": units * (design.unit.w + 0.6) * (design.unit.l + 2.0),
        "M1, M2 and follower": 1.5 * (design.m1.area + design.m2.area + design.follower.area),
        "comparators": 2 * 2 * 2.0 * (design.pair.area + design.load.area),
        "output stages, latch and buffer": 24 * 3.0 * (design.logic_n.area + design.logic_p.area),
    }


def drift(kit, design, models, temps, reference_temp=27.0):
    """Period at each temperature against its value at 27 C, at the nominal supply."""
    temps = np.asarray(list(temps) + [reference_temp], dtype=float)
    period = evaluate(kit, design, models, temps, kit.vdd).period
    return period[:-1] / period[-1] - 1
