"""Operating-point sweeps of a kit's devices in ngspice.

Each sweep is one deck per device role and corner, run in its own folder
with one thread.  MOS devices are diode connected and fed a fixed current,
resistors get a small fixed voltage, and both are swept over temperature
with a DC sweep.  Capacitors are read from an AC current at 100 kHz.
"""

import csv
import dataclasses
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class MosPoint:
    role: str
    process: str
    w: float          # um, one finger
    l: float          # um, whole length of the series stack
    segments: int
    current: float    # A
    temp: float
    vgs: float        # V, source-gate for a pMOS


@dataclass(frozen=True)
class ResPoint:
    role: str
    library: str
    process: str
    res: str
    l: float
    temp: float
    ohms: float


@dataclass(frozen=True)
class CapPoint:
    role: str
    process: str
    cap: str
    w: float
    l: float
    farads: float


@dataclass(frozen=True)
class LeakPoint:
    role: str
    process: str
    w: float          # um, each device of the stack
    l: float          # um, each device of the stack
    stack: int        # equal devices in series
    vds: float        # V, drain from the source rail
    temp: float
    current: float    # A, from the drain towards the rail


@dataclass(frozen=True)
class GatePoint:
    process: str
    role: str         # comparator pair, one side
    w: float
    l: float
    segments: int
    fingers: int
    load_role: str    # comparator mirror load, one side
    load_w: float
    load_l: float
    load_segments: int
    load_fingers: int
    tail: float       # A
    temp: float
    vref: float       # V, threshold-side gate
    charge: float     # C, into the capacitor-side gate from 0 V to vref


MOS_FIELDS = ("role", "process", "w", "l", "segments", "current", "temp", "vgs")
RES_FIELDS = ("role", "library", "process", "res", "l", "temp", "ohms")
CAP_FIELDS = ("role", "process", "cap", "w", "l", "farads")
LEAK_FIELDS = ("role", "process", "w", "l", "stack", "vds", "temp", "current")
GATE_FIELDS = tuple(field.name for field in dataclasses.fields(GatePoint))

KINDS = {"mos": (MosPoint, MOS_FIELDS), "res": (ResPoint, RES_FIELDS),
         "cap": (CapPoint, CAP_FIELDS), "gate": (GatePoint, GATE_FIELDS),
         "leak": (LeakPoint, LEAK_FIELDS)}


def temperatures(first, last, step):
    count = round((last - first) / step)
    return [first + index * step for index in range(count + 1)]


def run_deck(kit, folder, name, text, timeout=600):
    """Run one deck with one thread in its own folder; return ngspice's output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.update(kit.spice.setup(folder))
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{name}: ngspice took longer than {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|could not find a valid modelname",
                                           output, re.M | re.I):
        raise SweepError(f"{name}: ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def _temperature_sweep(temps, vectors):
    """Control lines that sweep temperature and write the vectors to sweep.dat."""
    step = temps[1] - temps[0] if len(temps) > 1 else 1
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"dc temp {temps[0]} {temps[-1]} {step}", f"wrdata sweep.dat {' '.join(vectors)}",
            ".endc", ".end"]


def _mos_deck(kit, role, process, sizes, currents, temps):
    device = kit.device(role)
    lines, nodes, points = [f"* {role} diodes at {process}", kit.spice.header(process)], [], []
    lines.append(f"vsup sup 0 dc {kit.vdd}")
    for size_index, (w, l, segments) in enumerate(sizes):
        for current_index, current in enumerate(currents):
            node = f"d{size_index}_{current_index}"
            chain = [node] + [f"{node}_{k}" for k in range(1, segments)]
            rail = "0" if device.polarity == "n" else "sup"
            chain.append(rail)
            for k in range(segments):
                # a series stack of equal gates, drain at the top of the chain
                lines.append(kit.spice.instance(f"m{node}_{k}", role,
                                                (chain[k], node, chain[k + 1], rail),
                                                w=w, l=l / segments))
            if device.polarity == "n":
                lines.append(f"i{node} sup {node} dc {current:.6g}")
            else:
                lines.append(f"i{node} {node} 0 dc {current:.6g}")
            nodes.append(node)
            points.append((w, l, segments, current))
    lines += _temperature_sweep(temps, [f"v({node})" for node in nodes])
    return "\n".join(lines) + "\n", points


def _read_table(path, count):
    rows = Path(path).read_text().split("\n")
    header = rows[0].split()
    if len(header) != count + 1:
        raise SweepError(f"{path}: expected {count + 1} columns, found {len(header)}")
    data = []
    for row in rows[1:]:
        if not row.strip():
            continue
        try:
            values = [float(value) for value in row.split()]
        except ValueError:
            raise SweepError(f"{path}: a value is not a number in {row!r}") from None
        if len(values) != count + 1:
            raise SweepError(f"{path}: short row {row!r}")
        data.append(values)
    if not data:
        raise SweepError(f"{path}: no rows")
    return data


def mos(kit, role, process, sizes, currents, temps, folder):
    """Gate-source voltage of every size and current over temperature."""
    deck, points = _mos_deck(kit, role, process, sizes, currents, temps)
    name = f"mos_{role}_{process}"
    run_deck(kit, folder, name, deck)
    table = _read_table(Path(folder) / "sweep.dat", len(points))
    found = []
    for row in table:
        temp = row[0]
        for (w, l, segments, current), voltage in zip(points, row[1:]):
            vgs = voltage if kit.device(role).polarity == "n" else kit.vdd - voltage
            found.append(MosPoint(role, process, w, l, segments, current, round(temp, 6), vgs))
    return found


def res(kit, role, process, passive, lengths, temps, folder, library="kit"):
    """Resistance of single strips of each length over temperature."""
    device = kit.device(role)
    if library == "kit":
        header = kit.spice.header(process, passive, passive)
    else:
        header = kit.spice.other_header(process)
    lines = [f"* {role} strips at {process} {passive}", header]
    for index, length in enumerate(lengths):
        lines.append(kit.spice.instance(f"r{index}", role, (f"a{index}", "0", "0"), w=device.w_min,
                                        l=length))
        lines.append(f"v{index} a{index} 0 dc 0.1")
    lines += _temperature_sweep(temps, [f"i(v{index})" for index in range(len(lengths))])
    name = f"res_{role}_{library}_{process}_{passive}"
    run_deck(kit, folder, name, "\n".join(lines) + "\n")
    table = _read_table(Path(folder) / "sweep.dat", len(lengths))
    found = []
    for row in table:
        for length, current in zip(lengths, row[1:]):
            if current >= 0:
                raise SweepError(f"{name}: no current through the {length} um strip")
            found.append(ResPoint(role, library, process, passive, length, round(row[0], 6),
                                  -0.1 / current))
    return found


def cap(kit, role, process, passive, sizes, folder):
    """Capacitance of single units from the AC current at 100 kHz."""
    lines = [f"* {role} units at {process} {passive}", kit.spice.header(process, passive, passive)]
    for index, (w, l) in enumerate(sizes):
        lines.append(kit.spice.instance(f"c{index}", role, (f"a{index}", "0"), w=w, l=l))
        lines.append(f"v{index} a{index} 0 dc 0 ac 1")
    lines += [".control", "ac lin 1 100k 100k"]
    for index in range(len(sizes)):
        lines.append(f"print abs(imag(i(v{index}))) / (2 * pi * 100e3)")
    lines += [".endc", ".end"]
    name = f"cap_{role}_{process}_{passive}"
    output = run_deck(kit, folder, name, "\n".join(lines) + "\n")
    values = [float(v) for v in re.findall(r"^abs\(.*?\) = (\S+)", output, re.M)]
    if len(values) != len(sizes):
        raise SweepError(f"{name}: read {len(values)} capacitances, expected {len(sizes)}")
    return [CapPoint(role, process, passive, w, l, value) for (w, l), value in zip(sizes, values)]


def default_workers():
    """One worker per core that this process may run on, not per core of the machine."""
    return max(1, len(os.sched_getaffinity(0)))


def run_jobs(jobs, workers=None):
    """Run (function, args, kwargs) sweeps on a pool; one folder and one thread each."""
    results = {kind: [] for kind in KINDS}
    kinds = {cls: kind for kind, (cls, _) in KINDS.items()}
    with ThreadPoolExecutor(max_workers=workers or default_workers()) as pool:
        futures = [pool.submit(function, *args, **kwargs) for function, args, kwargs in jobs]
        for future in futures:
            for point in future.result():
                results[kinds[type(point)]].append(point)
    return results


def write_csv(points, fields, path, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {generator}; do not edit.\n")
        writer = csv.writer(handle)
        writer.writerow(fields)
        for point in points:
            writer.writerow([getattr(point, name) for name in fields])


def read_csv(path, kind):
    """Read a sweep file back; a missing, empty or garbled file fails."""
    cls, fields = KINDS[kind]
    types = {field.name: field.type for field in dataclasses.fields(cls)}
    path = Path(path)
    if not path.exists():
        raise SweepError(f"no sweep file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    if not rows or tuple(rows[0]) != fields:
        raise SweepError(f"{path}: the header is not {','.join(fields)}")
    points = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(fields):
            raise SweepError(f"{path}:{number}: {len(row)} fields, expected {len(fields)}")
        values = {}
        for name, text in zip(fields, row):
            if types[name] is str:
                values[name] = text
            else:
                try:
                    values[name] = types[name](text)
                except ValueError:
                    raise SweepError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        points.append(cls(**values))
    if not points:
        raise SweepError(f"{path}: no points")
    return points
