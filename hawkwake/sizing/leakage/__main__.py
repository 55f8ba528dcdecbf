"""Choose the reset switch and the start-up injector of one kit.

    python -m hawkwake.sizing.leakage KIT [--sizing FOLDER] [--workers N]
"""

import argparse
import sys
from pathlib import Path

from hawkwake.kit import KitError, load
from hawkwake.sizing import design as equations
from hawkwake.sizing import fit, leakage, solve
from hawkwake.sizing.design import DesignError
from hawkwake.sizing.inputs import Corner, SizingError, corners, read_sweeps, read_toml
from hawkwake.sizing.sweep import SweepError


def operating_points(kit, name, folder):
    """I_U at tt and ff, 125 C, and V_TH, C and the gate line at ss, -40 C, from the sizing.

    The sweeps are those that python -m hawkwake.sizing KIT --check leaves in build/.
    """
    if not (Path(folder) / "mos.csv").exists():
        raise leakage.LeakageError(f"no sizing sweeps in {folder}; run python -m "
                                   f"hawkwake.sizing {name} --check first")
    inputs = read_toml(f"design/{name}/sizing.toml", "sizing inputs")
    limits = read_toml(f"signoff/wakeosc_{name}.limits.toml", "limits file")
    fits = solve.fit_all(read_sweeps(folder), inputs)
    result = solve.size(kit, inputs, limits, fits)
    design = result.design
    by_name = {corner.name: corner for corner in corners(limits)}
    found = {}
    for label, corner in (("tt", Corner("tt_hot", "tt", 125.0, kit.vdd, "typ", "typ")),
                          ("ff", by_name.get("ff_hot")), ("ss", by_name.get("ss_cold"))):
        if corner is None:
            raise leakage.LeakageError(f"signoff/wakeosc_{name}.limits.toml has no {label} "
                                       "corner")
        models = fits.models(corner.process, corner.res, corner.cap, design.resistor)
        point = equations.evaluate(kit, design, models, corner.temp, corner.vdd)
        line = corner.vdd - float(equations.model(models, design.unit).vgs(float(point.unit),
                                                                             corner.temp))
        found[label] = {"corner": corner, "unit": float(point.unit), "i_ref": float(point.i_ref),
                        "vth": float(point.vth), "farads": float(point.farads), "line": line}
    return inputs, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hawkwake.sizing.leakage")
    parser.add_argument("kit")
    parser.add_argument("--sizing", help="sweeps of the sizing run (default build/sizing/KIT)")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    command = f"python -m hawkwake.sizing.leakage {args.kit}"
    try:
        kit = load(args.kit)
        inputs, points = operating_points(kit, args.kit,
                                          args.sizing or Path("build") / "sizing" / args.kit)
        tables, chosen, bound, startup = leakage.study(
            kit, inputs, points, Path("build") / "leakage" / args.kit, args.workers)
        print(leakage.text(kit, tables, chosen, points, bound, startup, command))
        settings = inputs["design"]["leakage"]
        differs = False
        for kind in ("switch", "injector"):
            committed, _ = leakage._chosen(settings, kind)
            if committed != chosen[kind]["form"]:
                print(f"design.leakage.{kind} is {leakage._name(committed)}, the study chose "
                      f"{leakage._name(chosen[kind]['form'])}")
                differs = True
        return 1 if differs else 0
    except (KitError, SweepError, fit.FitError, leakage.LeakageError, SizingError,
            DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
