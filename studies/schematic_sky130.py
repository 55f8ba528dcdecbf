"""Transient runs of the SKY130 oscillator schematic at the sign-off corners.

    make sky130 && PYTHONPATH=. python3 studies/schematic_sky130.py [--out FOLDER]
        [--start ic|ramp|op]

Each run reads whole periods after the first two.  It starts from an initial
condition that sets the latch and discharges both capacitors (ic), from a
supply ramp of 1 us from 0 V, to see the start-up leg act (ramp), or from a
bare operating point, to see the latch resolve (op).
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hawkwake.kit import KitError, load
from hawkwake.sizing.sweep import SweepError, run_deck

NETLIST = Path("build/sky130/spice/wakeosc.spice")
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6"
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "high", "high", -40),
           "ff_hot": ("ff", "low", "low", 125)}
VECTORS = ("v(clk)", "i(vdd)", "v(xosc.capa)", "v(xosc.vth)", "v(xosc.oa)", "v(xosc.xa)")
STOP_US = 80
# after a ramp the start-up hold keeps the oscillator reset for up to 40 us
HOLD_US = 80


def cases():
    """(corner, supply, temperature) of the osc, line and temp runs."""
    runs = [(corner, 1.8, temp) for corner, (_, _, _, temp) in CORNERS.items()]
    runs += [(corner, vdd, CORNERS[corner][3]) for corner in CORNERS for vdd in (1.62, 1.98)]
    runs += [("tt", 1.8, temp) for temp in (-40, 0, 85, 125)]
    return runs


def deck(kit, corner, vdd, temp, start="ic"):
    process, res, cap, _ = CORNERS[corner]
    supply = f"pwl(0 0 1u {vdd})" if start == "ramp" else f"{vdd}"
    condition = (f".ic v(xosc.q)={vdd} v(xosc.qb)=0 v(xosc.capa)=0 v(xosc.capb)=0\n"
                 if start == "ic" else "")
    return (f"* wakeosc schematic, {corner}, {vdd} V, {temp} C\n"
            f"{kit.spice.header(process, res, cap)}"
            f".include {NETLIST.resolve()}\n"
            f".temp {temp}\n.options {OPTIONS}\n"
            f"vdd vdd 0 {supply}\nxosc vdd 0 clk wakeosc\ncload clk 0 50f\n{condition}"
            f".tran 10n {STOP_US + (HOLD_US if start == 'ramp' else 0)}u\n"
            ".control\nrun\nset wr_singlescale\n"
            f"wrdata wave.dat {' '.join(VECTORS)}\n.endc\n.end\n")


def crossings(time, values, level, rising=True):
    below = values < level
    index = np.where(below[:-1] & ~below[1:] if rising else ~below[:-1] & below[1:])[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) \
        / (values[index + 1] - values[index])


def figures(path, vdd):
    """Frequency, supply current and duty over whole periods after the first two, the delay
    from the capacitor crossing V_TH to the CLK edge that it causes, how far below VSS the
    capacitor starts its ramp, the current between edges, and the swings of comparator A's
    output and of its starved stage."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(VECTORS):
        raise SweepError(f"{path}: {data.shape[1]} columns, not {1 + len(VECTORS)}")
    time, clk, current, capacitor, threshold, output, stage = data.T
    rises = crossings(time, clk, vdd / 2)[2:]
    if len(rises) < 3:
        raise SweepError(f"{path}: {len(rises)} rising edges after the first two, too few")
    falls = crossings(time, clk, vdd / 2, rising=False)
    span = (time >= rises[0]) & (time <= rises[-1])
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    high = falls[(falls > rises[0]) & (falls < rises[1])][0] - rises[0]
    vth = float(np.median(threshold[span]))
    trips = crossings(time, capacitor, vth)
    delays = [rise - trips[trips < rise][-1] for rise in rises]
    return {"freq_khz": 1e-3 / period, "dip_mv": -1e3 * float(capacitor[span].min()),
            "idd_ua": -1e6 * np.trapezoid(current[span], time[span]) / (rises[-1] - rises[0]),
            "duty_pct": 100 * high / period, "vth_mv": 1e3 * vth,
            "t_d_us": 1e6 * float(np.mean(delays)),
            "static_ua": -1e6 * float(np.median(current[span])),
            "output_peak_mv": 1e3 * float(output[span].max()),
            "stage_low_mv": 1e3 * float(stage[span].min())}


def run(kit, folder, case, start):
    corner, vdd, temp = case
    name = f"{corner}_{vdd:g}_{temp:g}_{start}"
    run_deck(kit, folder / name, "osc", deck(kit, corner, vdd, temp, start))
    return case, figures(folder / name / "wave.dat", vdd)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/studies/schematic_sky130")
    parser.add_argument("--start", choices=("ic", "ramp", "op"), default="ic")
    args = parser.parse_args(argv)
    try:
        kit = load("sky130")
        if not NETLIST.is_file():
            raise SweepError(f"no {NETLIST}; run make sky130 first")
        # two ngspice runs at a time, one thread each
        with ThreadPoolExecutor(2) as pool:
            results = list(pool.map(lambda case: run(kit, Path(args.out), case, args.start),
                                    cases()))
    except (KitError, SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("corner   vdd (V)  temp (C)  freq (kHz)  idd (uA)  duty (%)  V_TH (mV)  t_d (us)"
          "  dip (mV)  static (uA)  output peak (mV)  stage low (mV)")
    for (corner, vdd, temp), value in results:
        print(f"{corner:8s} {vdd:7.2f} {temp:9g} {value['freq_khz']:11.2f} {value['idd_ua']:9.3f} "
              f"{value['duty_pct']:9.2f} {value['vth_mv']:10.1f} {value['t_d_us']:9.3f} "
              f"{value['dip_mv']:9.1f} {value['static_ua']:12.3f} {value['output_peak_mv']:17.0f} "
              f"{value['stage_low_mv']:15.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
