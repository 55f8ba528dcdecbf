"""Settling of the reference at each corner of one kit.

    python -m hawkwake.sizing.settling KIT [--transient]
"""

import argparse
import sys
from pathlib import Path

from hawkwake.kit import KitError, load
from hawkwake.sizing import fit, settling, solve, sweep
from hawkwake.sizing.design import DesignError
from hawkwake.sizing.inputs import SizingError, read_sweeps, read_toml


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m hawkwake.sizing.settling",
        description="Settling of the reference at each corner, from the sweeps that "
                    "python -m hawkwake.sizing KIT left in build/sizing/KIT.")
    parser.add_argument("kit")
    parser.add_argument("--transient", action="store_true",
                        help="also simulate the loop and its gate line at tt, 27 C, "
                             "from half the unit current")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        inputs = read_toml(f"design/{args.kit}/sizing.toml", "sizing inputs")
        limits = read_toml(f"signoff/wakeosc_{args.kit}.limits.toml", "limits file")
        fits = solve.fit_all(read_sweeps(Path("build") / "sizing" / args.kit), inputs)
        design = solve.size(kit, inputs, limits, fits).design
        budget = inputs["design"]["startup_budget"]
        rows = settling.corner_table(kit, fits, design, limits, budget=budget)
        print(f"{'corner':8} {'conditions':22} {'hand-over':>9} {'C_line':>8} {'G_loop':>8} "
              f"{'tau':>8} {'to 5 %':>8} {'to 1 %':>8}")
        for row in rows:
            corner = row.corner
            conditions = f"{corner.process} {corner.temp:g} C {corner.res}/{corner.cap}"
            for handover, found in row.figures.items():
                print(f"{corner.name:8} {conditions:22} {handover:9.0%} "
                      f"{found['line capacitance'] * 1e12:5.2f} pF "
                      f"{found['restoring conductance'] * 1e6:5.2f} uS "
                      f"{found['time constant'] * 1e6:5.2f} us {found['to 5 %'] * 1e6:5.2f} us "
                      f"{found['to 1 %'] * 1e6:5.2f} us")
        for row in rows:
            print(f"{row.corner.name}: within 1 % in {budget * 1e6:g} us from a hand-over "
                  f"of {row.handover:.1%}")
        name, handover = settling.required_handover(rows)
        print(f"hand-over needed: {handover:.1%} of the final unit current, set by {name}")
        if args.transient:
            typical = fits.models("tt", "typ", "typ", design.resistor)
            folder = Path("build") / "settling" / args.kit
            simulated = settling.transient(kit, design, typical, folder)
            hand = settling.settling(kit, design, typical, 27.0, simulated["start"])
            print(f"transient from {simulated['start']:.1%} of "
                  f"{simulated['final unit current']:.4g} A: "
                  f"to 5 % {simulated['to 5 %'] * 1e6:.2f} us "
                  f"(hand {hand['to 5 %'] * 1e6:.2f} us), "
                  f"to 1 % {simulated['to 1 %'] * 1e6:.2f} us "
                  f"(hand {hand['to 1 %'] * 1e6:.2f} us), "
                  f"overshoot {simulated['overshoot']:.2%}")
            farads = settling.simulated_line(kit, design, typical, folder)
            print(f"gate line at the running point: {farads * 1e12:.2f} pF simulated, "
                  f"{hand['line capacitance'] * 1e12:.2f} pF by hand")
        return 0
    except (KitError, SizingError, sweep.SweepError, fit.FitError, DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    raise SystemExit(main())
