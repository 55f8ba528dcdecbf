"""Sizes for 100 kHz from the fitted sweeps, with the budgets and the gates."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from hawkwake.sizing import design as equations
from hawkwake.sizing import fit, gatecharge, leakage, settling, sweep
from hawkwake.sizing.design import Design, DesignError, Models, Part, Timing
from hawkwake.sizing.inputs import KINDS, SizingError, corners, read_part, spec_limit, worst


def plan(kit, inputs):
    """The sweeps that the design needs: every drawn size at its currents."""
    devices = inputs["design"]["devices"]
    currents = inputs["sweep"]["currents"]
    mos = {}
    for name in devices:
        part = read_part(devices, name)
        if name not in currents:
            raise SizingError(f"sweep.currents has no list for {name}")
        sizes = [(part.w, part.l, part.segments)]
        for size in inputs["design"].get("search", {}).get(name, []):
            if tuple(size) not in sizes:
                sizes.append(tuple(size))
        mos[(part.role, name)] = {"sizes": sizes, "currents": currents[name]}
    resistor = inputs["design"]["resistor"]
    return {
        "temps": inputs["sweep"]["temps"],
        "processes": inputs["sweep"]["processes"],
        "mos": mos,
        "res": {role: {"lengths": [10.0, 50.0, resistor["strip_length_max"]],
                       "other_library": hasattr(kit.spice, "other_header")}
                for role in resistor["roles"]},
        "cap": {inputs["design"]["capacitor"]["role"]: {"sizes": [[3.0, 3.0], [6.0, 6.0], [10.0, 10.0], [4.0, 8.0]]}},
    }


def run_sweeps(kit, inputs, limits, folder, workers=None):
    """Run the plan and write one CSV per kind into folder."""
    layout = plan(kit, inputs)
    passives = sorted({(corner.process, corner.res) for corner in corners(limits)})
    temps = sweep.temperatures(*layout["temps"])
    jobs = []
    folder = Path(folder)
    for (role, group), entry in layout["mos"].items():
        for process in layout["processes"]:
            jobs.append((sweep.mos, (kit, role, process, entry["sizes"], entry["currents"], temps,
                                     folder / "runs" / f"mos_{role}_{group}_{process}"), {}))
    for role, entry in layout["res"].items():
        for process, passive in passives:
            jobs.append((sweep.res, (kit, role, process, passive, entry["lengths"], temps,
                                     folder / "runs" / f"res_{role}_{process}_{passive}"), {}))
        if entry["other_library"]:
            jobs.append((sweep.res, (kit, role, "tt", "typ", entry["lengths"], temps,
                                     folder / "runs" / f"res_{role}_other"), {"library": "other"}))
    for role, entry in layout["cap"].items():
        for process, passive in passives:
            jobs.append((sweep.cap, (kit, role, process, passive, entry["sizes"],
                                     folder / "runs" / f"cap_{role}_{process}_{passive}"), {}))
    timing = timing_settings(inputs)
    for process in layout["processes"]:
        for name in ("switch", "injector"):
            (role, w, l, stack), vds = timing[name]
            jobs.append((leakage.leak, (kit, role, process, [(w, l, stack)], [vds], temps,
                                        folder / "runs" / f"leak_{name}_{process}"), {}))
    pair, load = timing["pair"], timing["load"]
    grid = inputs["sweep"]["gate"]
    tails = [scale * timing["tail"] for scale in grid["tail_scales"]]
    for process in layout["processes"]:
        jobs.append((gatecharge.charges, (kit, pair, load, process, tails, grid["vrefs"],
                                          sweep.temperatures(*grid["temps"]),
                                          folder / "runs" / f"gate_{process}"),
                     {"step": grid.get("step")}))
    results = sweep.run_jobs(jobs, workers)
    generator = f"python -m hawkwake.sizing {kit.name}"
    for kind in KINDS:
        sweep.write_csv(results[kind], FIELDS[kind], folder / f"{kind}.csv", generator)
    return results


FIELDS = {"mos": sweep.MOS_FIELDS, "res": sweep.RES_FIELDS, "cap": sweep.CAP_FIELDS,
          "leak": sweep.LEAK_FIELDS, "gate": sweep.GATE_FIELDS}


@dataclass
class Fits:
    mos: dict
    res: dict
    cap: dict
    cap_role: str
    leak: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    timing: dict = None      # from timing_settings(); None leaves the node bare

    def models(self, process, res_corner, cap_corner, resistor):
        mos = {(key[0], key[2], key[3], key[4]): value
               for key, value in self.mos.items() if key[1] == process}
        try:
            return Models(mos, self.res[(resistor, "kit", process, res_corner)],
                          self.cap[(self.cap_role, process, cap_corner)],
                          self._timing(process))
        except KeyError as error:
            raise SizingError(f"no fit for {error} at {process}") from None

    def _timing(self, process):
        if self.timing is None:
            return Timing()
        settings = self.timing
        leaks = {}
        for name in ("switch", "injector"):
            (role, w, l, stack), vds = settings[name]
            key = (role, process, w, l, stack, vds)
            if key not in self.leak:
                raise SizingError(f"no leakage sweep of the {name} {role} {w:g}/{l:g} "
                                  f"x{stack} at {process} and {vds:g} V")
            leaks[name] = self.leak[key]
        charge = self.gate.get((process, settings["pair"], settings["load"]))
        if charge is None:
            raise SizingError(f"no gate charge sweep of the comparator at {process}")
        (role, w, l, stack), _ = settings["switch"]
        switch = Part(role, w, l, stack)
        return Timing(drains=(switch, settings["charging"]), routing=settings["routing"],
                      gate_charge=charge, switch_leak=leaks["switch"],
                      injector_leak=leaks["injector"])


def timing_settings(inputs):
    """The reset switch, the start-up injector and the routing of a timing node."""
    settings = inputs["design"]
    table = settings.get("leakage")
    if table is None:
        raise SizingError("the sizing inputs have no design.leakage table")
    if "routing_cap" not in settings:
        raise SizingError("the sizing inputs have no design.routing_cap")
    try:
        found = {name: leakage._chosen(table, name) for name in ("switch", "injector")}
    except leakage.LeakageError as error:
        raise SizingError(str(error)) from None
    found["routing"] = float(settings["routing_cap"])
    found["charging"] = read_part(settings["devices"], "unit")
    found["pair"] = read_part(settings["devices"], "pair")
    found["load"] = read_part(settings["devices"], "load")
    found["tail"] = settings["tail_units"] * settings["unit_current"]
    return found


def fit_all(results, inputs):
    settings = inputs.get("fit", {})
    devices = inputs["design"]["devices"]
    looser = {}
    for name, tolerance in settings.get("looser_mv", {}).items():
        part = read_part(devices, name)
        looser[part.key] = float(tolerance)
        for w, l, segments in inputs["design"].get("search", {}).get(name, []):
            looser[(part.role, w, l, segments)] = float(tolerance)
    mos = fit.fit_mos(results["mos"], float(settings.get("tolerance_mv", 6.0)), looser)
    return Fits(mos, fit.fit_res(results["res"]), fit.fit_cap(results["cap"]),
                inputs["design"]["capacitor"]["role"], leakage.fit_leak(results["leak"]),
                gatecharge.fit_charges(results["gate"]), timing_settings(inputs))


def choose_resistor(fits, inputs):
    """The first listed role whose two libraries agree, with the comparison."""
    settings = inputs["design"]["resistor"]
    length = settings["strip_length_max"]
    table = []
    chosen = None
    for role in settings["roles"]:
        own = fits.res.get((role, "kit", "tt", "typ"))
        if own is None:
            raise SizingError(f"no tt sweep of the resistor {role}")
        other = fits.res.get((role, "other", "tt", "typ"))
        row = {"role": role, "ohms": float(own.ohms(length, 27.0)), "tc": float(own.tc(length))}
        if other is None:
            row.update(other_ohms=None, other_tc=None, agrees=True)
        else:
            row["other_ohms"] = float(other.ohms(length, 27.0))
            row["other_tc"] = float(other.tc(length))
            row["agrees"] = (abs(row["other_ohms"] / row["ohms"] - 1) <= settings["agreement"]
                             and abs(row["other_tc"] - row["tc"]) <= settings["tc_agreement"])
        table.append(row)
        if chosen is None and row["agrees"]:
            chosen = role
    if chosen is None:
        raise SizingError("no listed resistor is modelled alike by both libraries")
    return chosen, table


def base_design(inputs, resistor):
    settings = inputs["design"]
    devices = settings["devices"]
    m1 = read_part(devices, "m1")
    m2 = read_part(devices, "m2") if "m2" in devices else m1
    return Design(
        unit=read_part(devices, "unit"), m1=m1, m2=m2, follower=read_part(devices, "follower"),
        pair=read_part(devices, "pair"), load=read_part(devices, "load"),
        logic_n=read_part(devices, "logic_n"), logic_p=read_part(devices, "logic_p"),
        resistor=resistor, strip_length=settings["resistor"]["strip_length_max"], strips=1,
        capacitor=settings["capacitor"]["role"], cap_unit=5.0,
        cap_units=settings["capacitor"]["units"],
        reference_units=settings["reference_units"], tail_units=settings["tail_units"],
        starve_units=settings["starve_units"], unit_current=settings["unit_current"],
        load_cap=settings["load_cap"], startup_off_current=settings["startup_off_current"])


def _grid(kit, value):
    step = kit.grid_nm / 1000.0
    return round(round(value / step) * step, 3)


def cut_borders(kit):
    """Model length of a strip less its drawn body (um).

    Magic extracts each head up to its contact cut as body.  A kit whose
    resistor array is not drawn yet has no such rule, and its strip is sized
    as drawn.
    """
    return 2 * kit.rules.get("poly_res_cut_border", 0.0)


def centre(kit, design, models, period):
    """Strips, strip length and capacitor unit that put the typical period on target.

    The strip count is the least that keeps a strip under its longest length,
    and the length and the unit side are then solved on the layout grid.
    """
    m1 = equations.model(models, design.m1)
    unit = design.unit_current
    vgs1 = float(m1.vgs(unit / design.m1.fingers, 27.0))
    target = vgs1 / (unit * design.reference_units)
    resistor = models.resistor
    longest = design.strip_length
    per_strip = float(resistor.ohms(longest, 27.0))
    strips = max(1, math.ceil(target / per_strip))
    head = float(resistor.ohms(0.0, 27.0))
    body = float(resistor.ohms(1.0, 27.0)) - head
    border = cut_borders(kit)
    drawn = _grid(kit, (target / strips - head) / body - border)
    design = replace(design, strips=strips, strip_length=round(drawn + border, 6))

    # the delay depends on the unit only weakly, so two passes settle it
    side = design.cap_unit
    for _ in range(4):
        design = replace(design, cap_unit=side)
        point = equations.evaluate(kit, design, models, 27.0, kit.vdd)
        drawn_charge = (period / 2 - point.t_d) * point.i_charge - point.gate_charge \
            - point.extra_farads * point.vth
        wanted = float(drawn_charge / point.vth / design.cap_units)
        if not wanted > 0:
            raise SizingError("the comparator gate, drains and routing alone hold more charge "
                              "than the half period allows")
        capacitor = models.capacitor
        side = _grid(kit, math.sqrt(wanted / capacitor.per_um2) - capacitor.growth)
    return replace(design, cap_unit=side)


@dataclass
class Gate:
    name: str
    value: float
    bound: float
    sense: str            # "max" or "min"
    unit: str
    where: str

    @property
    def passed(self):
        if not math.isfinite(self.value):
            return False
        return self.value <= self.bound if self.sense == "max" else self.value >= self.bound


def check(name, value, bound, sense, unit, where=""):
    if sense not in ("max", "min"):
        raise SizingError(f"gate {name}: sense must be max or min, not {sense!r}")
    return Gate(name, float(value), float(bound), sense, unit, where)


@dataclass
class Result:
    kit: object
    inputs: dict
    design: Design
    resistor_table: list
    search: dict
    temps: list
    drift: list
    copy_drift: float
    corners: dict         # name -> (Corner, supply, Point, supply current by branch)
    headroom: dict        # corner name -> stack -> margin (V)
    mismatch: tuple
    area: dict
    latch: dict
    startup: dict
    line: dict
    delay_drift: float    # t_d at 125 C less t_d at -40 C, tt
    fits_tt: object = None
    gates: list = field(default_factory=list)
    aims: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)   # process -> figures at 125 C
    copy_failure: str = ""                          # why copy_drift is NaN, when it is

    @property
    def passed(self):
        return all(gate.passed for gate in self.gates)


def copy_drift(kit, design, models, period, temps):
    """Largest drift of the same design with M2 a copy of M1: (drift, why there is none).

    A design whose M2 already copies M1 has no twin, and gives NaN with no
    reason.
    """
    if design.m2.key == design.m1.key and design.m2.fingers == design.m1.fingers:
        return float("nan"), ""
    try:
        twin = centre(kit, replace(design, m2=design.m1), models, period)
        drift = float(np.max(np.abs(equations.drift(kit, twin, models, temps))))
    except (DesignError, ValueError, ZeroDivisionError) as error:
        return float("nan"), str(error) or type(error).__name__
    if not math.isfinite(drift):
        return float("nan"), f"its largest shift is {drift}"
    return drift, ""


def least_margin(table):
    """The smallest margin of any stack at any corner: (corner, stack, margin)."""
    found = [(margin, corner, stack) for corner, stacks in table.items()
             for stack, margin in stacks.items()]
    if not found:
        raise SizingError("no headroom margin to pick the least from")
    margin, corner, stack = min(found, key=lambda entry: entry[0])
    return corner, stack, margin


def headroom_gate(table, bound, limits):
    corner, stack, margin = least_margin(table)
    supply = {entry.name: entry.vdd for entry in corners(limits)}[corner]
    return check("headroom", margin, bound, "min", "V",
                 f"{stack}, {corner} at {0.9 * supply:.3g} V")


def headroom_table(kit, fits, design, resistor, limits):
    """Every stack's margin at each corner of the limits file, at 0.9 times its supply."""
    found = {}
    for corner in corners(limits):
        models = fits.models(corner.process, corner.res, corner.cap, resistor)
        supply = round(0.9 * corner.vdd, 6)
        found[corner.name] = {stack: float(margin) for stack, margin in
                              equations.headroom(kit, design, models, corner.temp, supply).items()}
    return found


def size(kit, inputs, limits, fits):
    """The whole sizing: resistor, drift search, corners, budgets and gates."""
    gates_in = inputs.get("gates", {})
    unknown = set(gates_in) - {"headroom"}
    if unknown:
        raise SizingError(f"[gates] holds {', '.join(sorted(unknown))}, which gate nothing; "
                          "a figure that is only reported goes under [aims]")
    bound = gates_in.get("headroom", 0.05)
    aims = inputs.get("aims", {})
    if "delay_fraction" not in aims:
        raise SizingError("[aims] has no delay_fraction")
    settings = inputs["design"]
    resistor, resistor_table = choose_resistor(fits, inputs)
    temps = sweep.temperatures(*inputs["sweep"]["temps"])

    def acceptable(candidate):
        table = headroom_table(kit, fits, candidate, resistor, limits)
        return headroom_gate(table, bound, limits).passed

    design, found = search(kit, inputs, fits, resistor, temps, acceptable)
    typical = fits.models("tt", "typ", "typ", resistor)
    shift = [float(value) for value in equations.drift(kit, design, typical, temps)]

    copied, copy_failure = copy_drift(kit, design, typical, settings["period"], temps)

    points = {}
    for corner in corners(limits):
        models = fits.models(corner.process, corner.res, corner.cap, resistor)
        point = equations.evaluate(kit, design, models, corner.temp, corner.vdd)
        branches = equations.supply(kit, design, models, corner.temp, corner.vdd)
        points[corner.name] = (corner, corner.vdd, point,
                               {name: float(value) for name, value in branches.items()})
    margins = headroom_table(kit, fits, design, resistor, limits)

    total, groups, one_unit = equations.mismatch(kit, design, typical, 27.0)
    charge, crowbar = equations.latch_charge(kit, design, typical, 27.0, kit.vdd,
                                             float(points["tt"][2].unit))

    # start-up: the start-up current slews the gate line to the hand-over, the loop
    # settles, and the oscillator is held until then
    handover = float(settings["startup_handover"])
    budget = float(settings["startup_budget"])
    startup = {"handover": handover, "budget": budget, "corners": {}}
    for row in settling.corner_table(kit, fits, design, limits, (0.5, handover), budget=budget):
        corner = row.corner
        figures, early = row.figures[handover], row.figures[0.5]
        models = fits.models(corner.process, corner.res, corner.cap, resistor)
        swing = float(equations.model(models, design.unit).vgs(
            handover * figures["final unit current"] / design.unit.fingers, corner.temp))
        slew = figures["line capacitance"] * swing / settings["startup_current"]
        half = float(points[corner.name][2].half_period)
        startup["corners"][corner.name] = {
            "line": figures["line capacitance"], "swing": swing, "slew": slew,
            "time constant": figures["time constant"], "early to 5 %": early["to 5 %"],
            "early to 1 %": early["to 1 %"], "to 1 %": figures["to 1 %"],
            "needed": row.handover, "half period": half,
            "first edge": slew + figures["to 1 %"] + half}
    edges = {name: entry["first edge"] for name, entry in startup["corners"].items()}

    hot = {}
    passives = {corner.process: (corner.res, corner.cap) for corner in corners(limits)}
    for process in ("tt", "ff"):
        if process not in passives:
            raise SizingError(f"the limits file has no corner at {process} for the leakage")
        models = fits.models(process, *passives[process], resistor)
        point = equations.evaluate(kit, design, models, 125.0, kit.vdd)
        hot[process] = {"unit": float(point.unit), "i_charge": float(point.i_charge),
                        "switch": float(point.unit - point.i_charge),
                        "injector": float(equations.injector_leak(models, 125.0))}

    delays = equations.evaluate(kit, design, typical, np.array([-40.0, 125.0]), kit.vdd).t_d
    delay_drift = float(delays[1] - delays[0])

    line = {}
    for scale in (0.9, 1.1):
        point = equations.evaluate(kit, design, typical, 27.0, kit.vdd * scale)
        line[scale] = float(point.period / points["tt"][2].period - 1)

    spec_temp = spec_limit(limits, "temp") / 100
    spec_mc = spec_limit(limits, "mc")
    spec_idd = spec_limit(limits, "idd") * 1e-6
    worst_temp, worst_shift = worst({temp: abs(value) for temp, value in zip(temps, shift)})
    gates = [
        headroom_gate(margins, bound, limits),
        check("mismatch", total, spec_mc, "max", "sigma/mean", "tt, 27 C"),
        check("drift", worst_shift, spec_temp, "max", "fraction", f"{worst_temp:g} C against 27 C"),
        check("supply current", sum(points["tt"][3].values()), spec_idd, "max", "A", "tt, 27 C"),
        check("first edge", worst(edges)[1], spec_limit(limits, "startup") * 1e-6, "max", "s",
              worst(edges)[0]),
    ]
    return Result(kit, inputs, design, resistor_table, found, temps, shift, copied, points,
                  margins, (total, groups, one_unit), equations.area(kit, design),
                  {"charge": charge, "crowbar": crowbar}, startup, line, delay_drift, typical,
                  gates, dict(aims), hot, copy_failure)


def density_ratio(design):
    """Current density of M2 over that of M1, per square of each finger.

    Both carry one mirror unit, so only the drawn W/L and the finger counts
    differ.
    """
    return (design.m1.fingers * design.m1.w / design.m1.l) / \
        (design.m2.fingers * design.m2.w / design.m2.l)


def density_direction(ratio, resistor_tc):
    """'lower' or 'higher' for M2 against M1, and whether it opposes the resistor's drift.

    A resistor that rises with temperature needs V_TH to fall faster than
    V_GS1, which a lower density gives in weak inversion, and the other way
    round.
    """
    if not (math.isfinite(ratio) and ratio > 0) or not math.isfinite(resistor_tc):
        raise SizingError(f"no direction from a density ratio of {ratio} and a TC of {resistor_tc}")
    if ratio == 1:
        return "equal", resistor_tc == 0
    direction = "lower" if ratio < 1 else "higher"
    return direction, (direction == "lower") == (resistor_tc > 0)


def delay_aim(result):
    """The corner with the largest t_d against its half period: (corner, fraction, aim)."""
    fractions = {name: float(point.t_d / point.half_period)
                 for name, (_, _, point, _) in result.corners.items()}
    corner, fraction = worst(fractions)
    return corner, fraction, float(result.aims["delay_fraction"])


def search(kit, inputs, fits, resistor, temps, acceptable=lambda design: True):
    """Sizes and finger counts of M1 and M2 with the least drift.

    Only candidates that acceptable() passes (the headroom gate) are kept.
    """
    settings = inputs["design"]
    models = fits.models("tt", "typ", "typ", resistor)
    low, high = settings["fingers"]
    base = base_design(inputs, resistor)
    if settings["threshold"] == "copy" and base.m2.key != base.m1.key:
        raise SizingError("a threshold diode that copies M1 must have M1's size")
    sizes = settings.get("search", {})
    firsts = [replace(base.m1, w=w, l=l, segments=k) for w, l, k in sizes.get("m1", [])] or [base.m1]
    seconds = [replace(base.m2, w=w, l=l, segments=k) for w, l, k in sizes.get("m2", [])] or [base.m2]
    best, tried, refused, outside = None, 0, 0, 0
    for first in firsts:
        for second in seconds:
            if settings["threshold"] == "copy" and second.key != first.key:
                continue
            for m1 in range(low, high + 1):
                pairs = [m1] if settings["threshold"] == "copy" else range(low, high + 1)
                for m2 in pairs:
                    candidate = replace(base, m1=replace(first, fingers=m1),
                                        m2=replace(second, fingers=m2))
                    try:
                        candidate = centre(kit, candidate, models, settings["period"])
                        shift = equations.drift(kit, candidate, models, temps)
                    except DesignError as error:
                        outside += "outside the swept" in str(error)
                        continue
                    except (ValueError, ZeroDivisionError, FloatingPointError):
                        continue
                    score = float(np.max(np.abs(shift)))
                    if not math.isfinite(score):
                        continue
                    tried += 1
                    if best is not None and score >= best[0] - 1e-6:
                        continue
                    if not acceptable(candidate):
                        refused += 1
                        continue
                    best = (score, candidate)
    if best is None:
        raise SizingError("no size and finger count of M1 and M2 gives a design")
    return best[1], {"tried": tried, "refused": refused, "outside": outside, "drift": best[0]}
