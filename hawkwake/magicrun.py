"""Run Magic in batch on a primitive's Tcl: save, write GDS, DRC, extract."""

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from hawkwake import gdsfix


class MagicError(RuntimeError):
    pass


def run(kit, script, workdir, name="run"):
    """Run a Tcl script in Magic with the kit's magicrc; return its output."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.tcl"
    path.write_text(script + "quit -noprompt\n")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), path.name],
        cwd=workdir, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    (workdir / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {path}:\n{output[-2000:]}")
    complaints = [line for line in output.splitlines()
                  if re.match(r"\s*(Unrecognized|Error|Bad|Unknown)", line)]
    if complaints:
        raise MagicError(f"magic complained on {path}:\n" + "\n".join(complaints[:20]))
    return output


def write(kit, cell, workdir, labels=()):
    """Draw a cell into workdir as CELL.mag and CELL.gds."""
    script = cell.drawing.tcl(labels=labels) + f"gds write {cell.name}.gds\n"
    output = run(kit, script, workdir, f"{cell.name}_draw")
    gds = Path(workdir) / f"{cell.name}.gds"
    if not gds.exists():
        raise MagicError(f"magic wrote no GDS for {cell.name}:\n{output[-2000:]}")
    try:
        gdsfix.apply(kit, gds, cell.name)
    except gdsfix.GdsError as error:
        raise MagicError(str(error)) from None
    texts = [(name, kit.gds_texts[layer], x, y)
             for name, layer, x, y in tuple(getattr(cell.drawing, "markers", ())) + tuple(labels)
             if layer in kit.gds_texts]
    if texts:
        add_texts(gds, cell.name, texts)
    return gds


def add_texts(gds, name, texts):
    """Add texts (string, (layer, datatype), x, y in um) to cell name of a GDS file."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MagicError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(name):
        raise MagicError(f"no cell {name} in {gds}")
    cell = layout.cell(name)
    for string, (number, datatype), x, y in texts:
        at = db.Trans(round(x / layout.dbu), round(y / layout.dbu))
        cell.shapes(layout.layer(number, datatype)).insert(db.Text(string, at))
    layout.write(str(gds))


def drc(kit, name, workdir):
    """Full-rule DRC of a saved cell; returns a list of (rule text, box count)."""
    script = (f"load {name}\nselect top cell\ndrc style drc(full)\ndrc check\n"
              "drc catchup\n"
              "set why [drc listall why]\n"
              "puts \"DRC_COUNT [drc list count total]\"\n"
              "foreach {rule boxes} $why { puts \"DRC_RULE [llength $boxes] $rule\" }\n")
    output = run(kit, script, workdir, f"{name}_drc")
    count = re.search(r"^DRC_COUNT (\d+)", output, re.M)
    if count is None:
        raise MagicError(f"no DRC count in Magic's output for {name}")
    return [(rule, int(n)) for n, rule in re.findall(r"^DRC_RULE (\d+) (.*)$", output, re.M)]


def extract(kit, name, workdir):
    """Extract a saved cell for LVS; returns the SPICE netlist text."""
    script = (f"load {name}\nselect top cell\nextract all\n"
              "ext2spice lvs\next2spice -o {name}_extracted.spice\n").format(name=name)
    run(kit, script, workdir, f"{name}_extract")
    path = Path(workdir) / f"{name}_extracted.spice"
    if not path.exists():
        raise MagicError(f"magic wrote no netlist for {name}")
    return path.read_text()
