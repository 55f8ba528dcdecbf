"""Off-state leakage of the reset switches and the start-up injector.

A form is `stack` equal devices of w by l in series, with every gate and
body at the source rail.  Its leakage is the drain current with the drain
held vds from the rail, swept over temperature like the operating-point
sweeps.  The on-state of a form is a DC sweep of its drain with the gate at
the supply, from which the time to discharge a timing capacitor follows.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hawkwake.kit import KitError
from hawkwake.sizing import fit, sweep
from hawkwake.sizing.sweep import LEAK_FIELDS, LeakPoint, SweepError

# gmin sits across every junction of the models and adds 1 pA per volt,
# which is a tenth of what a SKY130 switch leaks, so it is lowered
OPTIONS = ".option gmin=1e-15"

# a discharged timing capacitor counts as empty at 1 mV
EMPTY = 1e-3

# the lowest supply of the specification, as a fraction of the nominal one
LOW = 0.9


class LeakageError(RuntimeError):
    pass


def _rails(kit, role):
    """Source rail, and the sign that turns a drain voltage from it into a node voltage."""
    device = kit.device(role)
    if device.kind != "mos":
        raise KitError(f"{kit.name}: {role} is a {device.kind} device, not a transistor")
    return ("0", 1) if device.polarity == "n" else ("sup", -1)


def _stack(kit, name, role, form, drain, gate, rail):
    w, l, stack = form
    if stack < 1:
        raise LeakageError(f"{role} {w}/{l}: a stack of {stack} devices")
    nodes = [drain] + [f"{name}_{k}" for k in range(1, stack)] + [rail]
    return [kit.spice.instance(f"{name}_{k}", role, (nodes[k], gate, nodes[k + 1], rail), w=w, l=l)
            for k in range(stack)]


# off-state sweep

def _leak_deck(kit, role, process, forms, voltages, temps):
    rail, sign = _rails(kit, role)
    lines = [f"* {role} off-state leakage at {process}", kit.spice.header(process), OPTIONS,
             f"vsup sup 0 dc {kit.vdd}"]
    cases, vectors = [], []
    for form_index, form in enumerate(forms):
        for voltage_index, vds in enumerate(voltages):
            name = f"f{form_index}_{voltage_index}"
            lines += _stack(kit, f"m{name}", role, form, f"d{name}", rail, rail)
            lines.append(f"v{name} d{name} {rail} dc {sign * vds:.6g}")
            cases.append((*form, vds))
            vectors.append(f"i(v{name})")
    lines += sweep._temperature_sweep(temps, vectors)
    return "\n".join(lines) + "\n", cases


def leak(kit, role, process, forms, voltages, temps, folder):
    """Off-state drain current of each (w, l, stack) form at each drain voltage over temperature."""
    _, sign = _rails(kit, role)
    deck, cases = _leak_deck(kit, role, process, forms, voltages, temps)
    name = f"leak_{role}_{process}"
    sweep.run_deck(kit, folder, name, deck)
    table = sweep._read_table(Path(folder) / "sweep.dat", len(cases))
    found = []
    for row in table:
        for (w, l, stack, vds), current in zip(cases, row[1:]):
            # the source delivers the leakage, so its own current is negative
            found.append(LeakPoint(role, process, w, l, stack, vds, round(row[0], 6),
                                   -sign * current))
    return found


def read_leak(path):
    return sweep.read_csv(path, "leak")


def write_leak(points, path, generator):
    sweep.write_csv(points, LEAK_FIELDS, path, generator)


@dataclass(frozen=True)
class Leak:
    """Swept leakage of one form at one process and drain voltage."""
    role: str
    process: str
    w: float
    l: float
    stack: int
    vds: float
    temps: tuple
    currents: tuple

    def current(self, temp):
        """Leakage (A), interpolated in log over the swept temperatures."""
        temp = np.asarray(temp, dtype=float)
        low, high = self.temps[0] - 1e-6, self.temps[-1] + 1e-6
        if not np.all((temp >= low) & (temp <= high)):
            raise fit.FitError(f"{self.role} {self.w}/{self.l} x{self.stack} at {self.process}: "
                               f"{temp} C is outside the swept {self.temps[0]} to "
                               f"{self.temps[-1]} C")
        return np.exp(np.interp(temp, self.temps, np.log(self.currents)))


def fit_leak(points):
    """One Leak per (role, process, w, l, stack, vds) group of sweep points."""
    groups = {}
    for point in points:
        key = (point.role, point.process, point.w, point.l, point.stack, point.vds)
        groups.setdefault(key, []).append(point)
    fitted = {}
    for key, group in groups.items():
        group = sorted(group, key=lambda point: point.temp)
        temps = [point.temp for point in group]
        if len(set(temps)) != len(temps):
            raise fit.FitError(f"{key}: two points at one temperature")
        for point in group:
            if not (math.isfinite(point.current) and point.current > 0):
                raise fit.FitError(f"{key}: {point.current} A at {point.temp} C is no leakage")
        fitted[key] = Leak(*key, temps=tuple(temps),
                           currents=tuple(point.current for point in group))
    return fitted


# on-state sweep

@dataclass(frozen=True)
class OnCurve:
    """Drain current of one form against drain voltage, gate at `gate` from the rail."""
    role: str
    process: str
    w: float
    l: float
    stack: int
    temp: float
    gate: float
    volts: tuple
    amps: tuple

    def ohms(self):
        """Resistance at the first swept drain voltage above zero."""
        return self.volts[1] / self.amps[1]

    def current(self, vds):
        if not self.volts[0] <= vds <= self.volts[-1]:
            raise LeakageError(f"{vds} V is outside the swept drain voltages")
        return float(np.interp(vds, self.volts, self.amps))

    def discharge(self, farads, start, end=EMPTY):
        """Time for the form to pull farads from start to end (V).

        The integrand V / I is nearly the on-resistance, so it is taken over
        ln V, where it is smooth down to the smallest voltage.
        """
        if not self.volts[0] < end < start <= self.volts[-1]:
            raise LeakageError(f"a discharge from {start} to {end} V is outside the sweep")
        grid = np.geomspace(end, start, 4000)
        amps = np.interp(grid, self.volts, self.amps)
        if not np.all(amps > 0):
            raise LeakageError(f"{self.role} {self.w}/{self.l} x{self.stack} does not conduct")
        ratio = grid / amps
        steps = np.diff(np.log(grid))
        return float(farads * np.sum((ratio[1:] + ratio[:-1]) / 2 * steps))


def on_state(kit, role, process, forms, temp, top, folder, gate=None, step=1e-3):
    """Drain current of each form from 0 to top (V) with its gate at gate (the supply)."""
    rail, sign = _rails(kit, role)
    gate = kit.vdd if gate is None else gate
    top = round(math.ceil(top / step - 1e-6) * step, 9)
    lines = [f"* {role} on-state at {process} and {temp:g} C", kit.spice.header(process), OPTIONS,
             f"vsup sup 0 dc {kit.vdd}", f"vg g {rail} dc {sign * gate:.6g}",
             f"vd d {rail} dc 0", f".temp {temp:g}"]
    for index, form in enumerate(forms):
        lines += _stack(kit, f"m{index}", role, form, f"d{index}", "g", rail)
        lines.append(f"va{index} d d{index} dc 0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vd 0 {sign * top:.6g} {sign * step:.6g}",
              f"wrdata sweep.dat {' '.join(f'i(va{index})' for index in range(len(forms)))}",
              ".endc", ".end"]
    name = f"on_{role}_{process}"
    sweep.run_deck(kit, folder, name, "\n".join(lines) + "\n")
    table = np.array(sweep._read_table(Path(folder) / "sweep.dat", len(forms)))
    volts = tuple(float(v) for v in np.abs(table[:, 0]))
    if len(volts) < 3 or volts[0] != 0 or abs(volts[-1] - top) > step / 2:
        raise SweepError(f"{name}: the drain sweep reads {volts[0]} to {volts[-1]} V, "
                         f"not 0 to {top}")
    return [OnCurve(role, process, w, l, stack, temp, gate, volts,
                    tuple(float(a) for a in sign * table[:, index + 1]))
            for index, (w, l, stack) in enumerate(forms)]


# transient checks

def _precharged(kit, role, process, form, temp, farads, vds, gate, title):
    """A capacitor vds from the rail with the form across it and its gate at gate."""
    rail, sign = _rails(kit, role)
    base = 0.0 if rail == "0" else kit.vdd
    lines = [f"* {role} {title} at {process} and {temp:g} C", kit.spice.header(process), OPTIONS,
             # the current tolerance must sit far below picoampere leakage
             ".option reltol=1e-6 abstol=1e-18 vntol=1e-9",
             f"vsup sup 0 dc {kit.vdd}", f"vg g {rail} dc {sign * gate:.6g}", f".temp {temp:g}",
             f"ctop top {rail} {farads:.6g}"]
    lines += _stack(kit, "m", role, form, "top", "g", rail)
    lines.append(f".ic v(top)={base + sign * vds:.6g}")
    return lines, base, sign


def _measured(output, name, keys):
    values = {}
    for key in keys:
        found = re.search(rf"^{key}\s*=\s*(\S+)", output, re.M)
        if found is None:
            raise SweepError(f"{name}: no measurement {key} in the output")
        try:
            values[key] = float(found[1])
        except ValueError:
            raise SweepError(f"{name}: {key} = {found[1]!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise SweepError(f"{name}: {key} = {found[1]!r} is not a finite figure")
    return values


def leak_transient(kit, role, process, form, vds, temp, folder, farads=10e-12, stop=100e-6,
                   first=10e-6):
    """Leakage of a released form read as C dV/dt on a precharged capacitor.

    The capacitor starts vds from the rail and the slope is taken between
    first and stop.  Returns the current (A) and the drain voltages at both
    times.
    """
    lines, base, sign = _precharged(kit, role, process, form, temp, farads, vds, 0.0, "leakage")
    lines += [".control", f"tran {stop / 200:.6g} {stop:.6g}",
              f"meas tran early find v(top) at={first:.6g}",
              f"meas tran late find v(top) at={stop:.6g}", ".endc", ".end"]
    name = f"leak_tran_{role}_{process}"
    values = _measured(sweep.run_deck(kit, folder, name, "\n".join(lines) + "\n"), name,
                       ("early", "late"))
    early, late = (sign * (values[key] - base) for key in ("early", "late"))
    return farads * (early - late) / (stop - first), early, late


def discharge_transient(kit, role, process, form, temp, farads, start, folder, gate=None,
                        end=EMPTY, stop=5e-6):
    """Time for a form with its gate at gate (the supply) to pull farads from start to end (V)."""
    gate = kit.vdd if gate is None else gate
    lines, base, sign = _precharged(kit, role, process, form, temp, farads, start, gate,
                                    "discharge")
    lines += [".control", f"tran {stop / 5000:.6g} {stop:.6g}",
              f"meas tran empty when v(top)={base + sign * end:.6g}", ".endc", ".end"]
    name = f"on_tran_{role}_{process}"
    return _measured(sweep.run_deck(kit, folder, name, "\n".join(lines) + "\n"), name,
                     ("empty",))["empty"]


# choice

def holds(kind, value, bound):
    """A switch must discharge within bound (s), an injector supply at least bound (A)."""
    if kind not in ("switch", "injector"):
        raise LeakageError(f"no bound for a {kind}")
    if not math.isfinite(value):
        return False
    return value <= bound if kind == "switch" else value >= bound


def choose(rows, what):
    """The row with the least ff leakage of those that hold."""
    holding = [row for row in rows if row["holds"]]
    if not holding:
        raise LeakageError(f"no {what} form holds its on-state bound")
    return min(holding, key=lambda row: row["ff"])


# study

def _forms(entries, name):
    forms = []
    for entry in entries:
        try:
            role, w, l, stack = entry
            forms.append((str(role), float(w), float(l), int(stack)))
        except (TypeError, ValueError):
            raise LeakageError(f"design.leakage.{name}: {entry!r} is not "
                               f"[role, w, l, stack]") from None
    if not forms:
        raise LeakageError(f"design.leakage.{name} is empty")
    return forms


def _chosen(table, name):
    entry = table.get(name)
    if entry is None:
        raise LeakageError(f"design.leakage has no {name}")
    unknown = set(entry) - {"role", "w", "l", "stack", "vds"}
    if unknown:
        raise LeakageError(f"design.leakage.{name}: unknown keys {', '.join(sorted(unknown))}")
    try:
        return (entry["role"], float(entry["w"]), float(entry["l"]), int(entry["stack"])), \
            float(entry["vds"])
    except KeyError as error:
        raise LeakageError(f"design.leakage.{name} has no {error}") from None


def study(kit, inputs, points, folder, workers=2):
    settings = inputs["design"].get("leakage")
    if settings is None:
        raise LeakageError("the sizing inputs have no design.leakage table")
    temps = sweep.temperatures(*inputs["sweep"]["temps"])
    bound = float(settings["discharge_max"])
    startup = float(inputs["design"]["startup_current"])
    _, switch_vds = _chosen(settings, "switch")
    _, injector_vds = _chosen(settings, "injector")
    kinds = {"switch": (_forms(settings.get("switch_forms", []), "switch_forms"), switch_vds),
             "injector": (_forms(settings.get("injector_forms", []), "injector_forms"),
                          injector_vds)}
    cold = points["ss"]
    top = max(cold["vth"], cold["line"]) + 0.01

    # off-state sweeps, one per kind, role and process
    jobs, roles = [], {}
    for kind, (forms, vds) in kinds.items():
        for role, w, l, stack in forms:
            roles.setdefault((kind, role), []).append((w, l, stack))
    for (kind, role), forms in roles.items():
        vds = kinds[kind][1]
        for process in ("tt", "ff"):
            jobs.append((leak, (kit, role, process, forms, [vds], temps,
                                folder / "runs" / f"leak_{kind}_{role}_{process}"), {}))
    results = sweep.run_jobs(jobs, workers)
    write_leak(results["leak"], folder / "leak.csv",
               f"python -m hawkwake.sizing.leakage {kit.name}")
    fitted = fit_leak(results["leak"])

    # the supply may sit 10 % low, and the bound must hold there too
    curves = {}
    for (kind, role), forms in roles.items():
        for scale in (1.0, LOW):
            for curve in on_state(kit, role, "ss", forms, cold["corner"].temp, top,
                                  folder / "runs" / f"on_{kind}_{role}_{scale:g}",
                                  gate=scale * kit.vdd):
                curves[(kind, scale, role, curve.w, curve.l, curve.stack)] = curve

    tables = {}
    for kind, (forms, vds) in kinds.items():
        rows = []
        for form in forms:
            row = {"form": form, "vds": vds}
            for process in ("tt", "ff"):
                current = float(fitted[(form[0], process, *form[1:], vds)].current(125.0))
                row[process] = current
                row[f"{process}_fraction"] = current / points[process]["unit"]
            full, low = curves[(kind, 1.0, *form)], curves[(kind, LOW, *form)]
            row["ohms"] = full.ohms()
            if kind == "switch":
                row["on"] = full.discharge(cold["farads"], cold["vth"])
                row["on_low"] = low.discharge(cold["farads"], cold["vth"])
                row["holds"] = holds(kind, row["on_low"], bound)
            else:
                row["on"] = full.current(cold["line"])
                row["on_low"] = low.current(cold["line"] - (1 - LOW) * kit.vdd)
                row["holds"] = holds(kind, row["on_low"], startup)
            rows.append(row)
        tables[kind] = rows
    return tables, {"switch": choose(tables["switch"], "switch"),
                    "injector": choose(tables["injector"], "injector")}, bound, startup


def _name(form):
    role, w, l, stack = form
    return f"{role} {w:g}/{l:g}" + (f" x{stack}" if stack > 1 else "")


def text(kit, tables, chosen, points, bound, startup, command):
    cold = points["ss"]
    lines = [f"Leakage on {kit.tech}, made by {command}", "",
             f"I_U is {1e9 * points['tt']['unit']:.2f} nA at tt, 125 C and "
             f"{1e9 * points['ff']['unit']:.2f} nA at ff, 125 C.  The mirror diode on the gate "
             f"line carries I_R, {1e9 * points['tt']['i_ref']:.2f} and "
             f"{1e9 * points['ff']['i_ref']:.2f} nA there.  At ss, -40 C the capacitor is "
             f"{1e15 * cold['farads']:.1f} fF, V_TH is {1e3 * cold['vth']:.1f} mV and the gate "
             f"line sits at {1e3 * cold['line']:.1f} mV.", ""]
    for kind, rows in tables.items():
        vds = rows[0]["vds"]
        low = f"{LOW * kit.vdd:.3g} V"
        if kind == "switch":
            lines.append(f"Reset switches, off at V_DS = {vds:g} V.  R_on and the discharge from "
                         f"V_TH to 1 mV are at ss, -40 C, and the discharge must take at most "
                         f"{1e6 * bound:g} us with the gate at {low}.")
            head = ("form", "tt 125 C", "of I_U", "ff 125 C", "of I_U", "R_on",
                    f"discharge at {kit.vdd:g} V", f"at {low}", "holds")
        else:
            lines.append(f"Start-up injectors, off at V_DS = {vds:g} V.  R_on and the on-current "
                         f"at the gate line are at ss, -40 C, and the on-current must be at least "
                         f"{1e6 * startup:g} uA with the gate at {low}.")
            head = ("form", "tt 125 C", "of I_U", "ff 125 C", "of I_U", "R_on",
                    f"on-current at {kit.vdd:g} V", f"at {low}", "holds")
        body = []
        for row in rows:
            if kind == "switch":
                on = (f"{1e6 * row['on']:.3f} us", f"{1e6 * row['on_low']:.3f} us")
            else:
                on = (f"{1e6 * row['on']:.2f} uA", f"{1e6 * row['on_low']:.2f} uA")
            body.append((_name(row["form"]), _amps(row["tt"]), f"{100 * row['tt_fraction']:.3g} %",
                         _amps(row["ff"]), f"{100 * row['ff_fraction']:.3g} %",
                         f"{row['ohms'] / 1e3:.1f} kohm", *on, "yes" if row["holds"] else "no"))
        widths = [max(len(cell) for cell in column) for column in zip(head, *body)]
        for cells in [head] + body:
            cells = (cell.ljust(width) for cell, width in zip(cells, widths))
            lines.append("  ".join(cells).rstrip())
        lines += [f"chosen: {_name(chosen[kind]['form'])}", ""]
    return "\n".join(lines)


def _amps(value):
    if value >= 1e-9:
        return f"{1e9 * value:.3g} nA"
    return f"{1e12 * value:.3g} pA"
