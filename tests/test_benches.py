import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hawkwake import kit as kits
from hawkwake import measure
from hawkwake.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIXTURE = ROOT / "tests" / "fixtures" / "other_res_high_po_0p69.spice"
CONFIGURATION = ROOT / "signoff" / "wakeosc_sky130.toml"

# a clock whose half periods are exact zero crossings of a sine, so the hand
# value of every edge is known; rate is its frequency in Hz
SMOOTH_CLOCK = "bclk CLK VSS v = v(VDD) / 2 * (1 + tanh(40 * sin(2 * pi * ({rate}) * time)))"
LATCH_NETS = "rq q VSS 1g\nrqb qb VSS 1g\nrcapb capb VSS 1g"


def spiceinit(folder):
    # the lines that sign-off's start-up file sets for SKY130 runs
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                          "set ngbehavior=hsa\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def ngspice(folder, text, name="bench"):
    env = spiceinit(folder)
    Path(folder, f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"(?im)^\s*error|non-existent node", output), output[-3000:]
    return output


def options(path=CONFIGURATION):
    return tomllib.loads(path.read_text())["spice"]["options"]


def bench_deck(name, standin, models=""):
    """The committed deck with a stand-in wakeosc and the lines that sign-off adds."""
    deck = (BENCHES / f"{name}.sp").read_text().splitlines()
    assert deck[-1] == ".end"
    added = [models, f".option seed=1 {options()}", ".param vdd=1.8", standin]
    return "\n".join([deck[0], *added, *deck[1:]]) + "\n"


def standin(*lines):
    return "\n".join([".subckt wakeosc VDD VSS CLK", *lines, LATCH_NETS, ".ends wakeosc"])


def post(folder, *args):
    """The post command of a bench, as sign-off runs it: figures, or None when it fails."""
    result = subprocess.run([sys.executable, "-m", "hawkwake.measure", "--dir", str(folder), *args], cwd=ROOT,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    if result.returncode != 0:
        assert not figures, result.stdout
        return None
    return {name: float(value) for name, value in figures.items()}


def close(value, hand, share=1e-3):
    return abs(value / hand - 1) <= share


# tables

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def square(period, high, cycles, supply=1.8, step=1e-8):
    """Rows of time, v(clk) and v(vdd) for a clock with instant edges on a fixed step."""
    rows, count = [], round(cycles * period / step)
    for index in range(count + 1):
        time = index * step
        phase = (time % period) / period
        rows.append((time, supply if 0 < phase <= high / period else 0.0, supply))
    return rows


def test_table_reads_columns_by_name(tmp_path):
    path = write_table(tmp_path / "a.dat", ["time", "v(clk)", "v(vdd)"], [(0, 0, 1.8), (1e-9, 1.8, 1.8)])
    assert measure.read_table(path)["v(clk)"] == [0, 1.8]


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("time v(clk)\n0 0\n1e-9 x\n", "not a number"),
    ("time v(clk)\n0 0\n1e-9\n", "1 values, expected 2"),
    ("v(clk) time\n0 0\n1 1\n", "header"),
    ("time v(clk)\n0 0\n0 1\n", "does not rise"),
    ("time v(clk)\n0 0\n1e-9 nan\n", "not finite"),
])
def test_garbled_table_fails(tmp_path, text, words):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(path)


def test_missing_table_and_vector_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no table"):
        measure.read_table(tmp_path / "none.dat")
    path = write_table(tmp_path / "a.dat", ["time", "v(clk)"], [(0, 0), (1e-9, 1.8)])
    with pytest.raises(measure.MeasureError, match="no vector v\\(vdd\\)"):
        measure.frequency_khz(measure.read_table(path))


def test_crossings_are_interpolated():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0]
    assert measure.crossings(times, values, 0.5, True) == [0.25]
    assert measure.crossings(times, values, 0.5, False) == [2.75]


def test_least_periods_is_a_limit(tmp_path):
    # the first rising edge comes one step into the table, so cycles = edges
    table = measure.read_table(write_table(tmp_path / "a.dat", ["time", "v(clk)", "v(vdd)"], square(1e-5, 4e-6, 5.5)))
    assert len(measure.clock_edges(table)[0]) == 6
    assert close(measure.frequency_khz(table, skip=2, least=3), 100)
    with pytest.raises(measure.MeasureError, match="fewer than 4 whole periods"):
        measure.frequency_khz(table, skip=2, least=4)


def test_glitch_and_part_swing_make_no_edge(tmp_path):
    rows = square(1e-5, 4e-6, 7.5)
    # a dip to 40 % of the supply in the middle of each high phase
    glitched = [(time, 0.72 if 1.5e-6 < time % 1e-5 < 1.6e-6 else clock, supply) for time, clock, supply in rows]
    table = measure.read_table(write_table(tmp_path / "a.dat", ["time", "v(clk)", "v(vdd)"], glitched))
    assert close(measure.frequency_khz(table), 100)
    assert close(measure.duty_pct(table), 40)
    # a latch resting part way swings from 30 % to 65 % of the supply
    part = [(time, 0.54 + 0.63 * clock / 1.8, supply) for time, clock, supply in rows]
    table = measure.read_table(write_table(tmp_path / "b.dat", ["time", "v(clk)", "v(vdd)"], part))
    assert measure.clock_edges(table) == ([], [])
    with pytest.raises(measure.MeasureError, match="made 0 rising edges"):
        measure.osc_figures(table)


def test_average_of_a_ramp():
    assert math.isclose(measure.average([0, 1, 2], [0, 1, 2], 0.5, 1.5), 1.0)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.average([0, 1, 2], [0, 1, 2], 0.5, 2.5)


@pytest.mark.parametrize("others, largest", [
    ([102.0, 97.0], 3.0), ([97.0, 102.0], 3.0),      # the larger shift negative, both orders
    ([103.0, 98.0], 3.0), ([98.0, 103.0], 3.0),      # the larger shift positive, both orders
    ([101.0, 101.5, 99.2], 1.5),
])
def test_largest_shift_picks_the_largest_size(others, largest):
    assert math.isclose(measure.largest_shift_pct(100.0, others), largest)


def test_shift_without_conditions_or_with_no_frequency_fails():
    with pytest.raises(measure.MeasureError):
        measure.largest_shift_pct(100.0, [])
    with pytest.raises(measure.MeasureError):
        measure.largest_shift_pct(100.0, [0.0, 101.0])


# the osc figures at sign-off's defaults

OSC_NAMES = ["time", "v(clk)", "v(vdd)", "i(vsupply)", "@m.xdut.xreseta.x1.msky130_fd_pr__nfet_01v8[id]",
             "@m.xdut.xresetb.x1.msky130_fd_pr__nfet_01v8[id]"]
# (period, high, supply current while high and while low, branch a, branch b), times in 10 ns steps
EARLY = (700, 200, -9e-6, -7e-6, 60e-9, -80e-9)
SETTLED = (1000, 400, -6e-6, -4e-6, 20e-9, -30e-9)
# 10 us at 40 %, 6 uA for 4 us and 4 uA for 6 us, and the branches' 20 nA and 30 nA
SETTLED_FIGURES = {"freq_khz": 100.0, "duty_pct": 40.0, "idd_ua": 4.8, "ich_na": 25.0}


def osc_rows(periods, tail=100, step=1e-8):
    """A start-up clock and its currents, changing together at the samples of each edge.

    Each rising edge lies half a step after a period's start, so a window of whole
    periods takes exactly the mean of the periods it spans.
    """
    starts = [0]
    for period in periods:
        starts.append(starts[-1] + period[0])
    rows, index = [], 0
    for sample in range(starts[-1] + tail + 1):
        while index + 1 < len(periods) and sample >= starts[index + 1]:
            index += 1
        period, high, when_high, when_low, branch_a, branch_b = periods[index]
        # the tail starts one more period of the last kind
        phase = sample - (starts[index] if sample < starts[-1] else starts[-1])
        is_high = 0 < phase <= high
        rows.append((sample * step, 1.8 if is_high else 0.0, 1.8, when_high if is_high else when_low,
                     branch_a, branch_b))
    return rows


def osc_table(path, periods=(EARLY, EARLY, SETTLED, SETTLED, SETTLED), names=OSC_NAMES, columns=None):
    rows = osc_rows(periods)
    if columns is not None:
        rows = [tuple(row[index] for index in columns) for row in rows]
    return write_table(path, names, rows)


def signoff_osc(folder):
    """The osc post command exactly as sign-off gives it, from the root with SIGNOFF_DIR set."""
    result = subprocess.run([sys.executable, "-m", "hawkwake.measure", "osc", "osc.dat"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, figures, result.stderr


def test_signoff_defaults_skip_two_and_keep_three():
    assert (measure.SKIPPED_PERIODS, measure.LEAST_PERIODS) == (2, 3)


def test_osc_defaults_read_only_the_settled_periods(tmp_path):
    table = measure.read_table(osc_table(tmp_path / "osc.dat"))
    assert measure.osc_figures(table) == pytest.approx(SETTLED_FIGURES, rel=1e-9)
    code, figures, error = signoff_osc(tmp_path)
    assert code == 0, error
    assert figures == pytest.approx(SETTLED_FIGURES, rel=1e-6)


@pytest.mark.parametrize("skip", [0, 1])
def test_osc_start_up_periods_change_every_figure(tmp_path, skip):
    # the stand-in's own check: a window that takes in an early period reads other figures
    table = measure.read_table(osc_table(tmp_path / "osc.dat", periods=(EARLY, EARLY, SETTLED, SETTLED, SETTLED,
                                                                         SETTLED)))
    figures = measure.osc_figures(table, skip=skip)
    assert all(abs(figures[name] / value - 1) > 0.01 for name, value in SETTLED_FIGURES.items()), figures


def test_osc_defaults_need_three_settled_periods(tmp_path):
    osc_table(tmp_path / "osc.dat", periods=(EARLY, EARLY, SETTLED, SETTLED))
    with pytest.raises(measure.MeasureError, match="fewer than 3 whole periods follow the first 2"):
        measure.osc_figures(measure.read_table(tmp_path / "osc.dat"))
    code, figures, error = signoff_osc(tmp_path)
    assert code == 1 and not figures and "fewer than 3 whole periods" in error


@pytest.mark.parametrize("columns, names, words", [
    ([0, 1, 2, 4, 5], OSC_NAMES[:3] + OSC_NAMES[4:], "no vector i\\(vsupply\\)"),
    ([0, 1, 2, 3], OSC_NAMES[:4], "0 charging-branch probes"),
    ([0, 1, 2, 3, 4], OSC_NAMES[:5], "1 charging-branch probes"),
    ([0, 1, 2, 3, 4, 4], OSC_NAMES[:5] + OSC_NAMES[4:5], "distinct vector names"),
    ([0, 1, 2, 3, 3, 4, 5], OSC_NAMES[:4] + OSC_NAMES[3:], "distinct vector names"),
], ids=["no_supply_current", "no_branch", "one_branch", "repeated_branch", "repeated_supply_current"])
def test_osc_table_without_its_probes_fails(tmp_path, columns, names, words):
    osc_table(tmp_path / "osc.dat", names=names, columns=columns)
    with pytest.raises(measure.MeasureError, match=words):
        measure.osc_figures(measure.read_table(tmp_path / "osc.dat"))
    code, figures, error = signoff_osc(tmp_path)
    assert code == 1 and not figures
    assert re.search(words, error), error


# the osc bench on synthetic clocks

def osc_standin(clock):
    """A stand-in with a known load of 1 Mohm and the two probed switches at fixed bias."""
    return "\n".join([
        standin(clock, "rload VDD VSS 1meg", "xreseta VDD VSS switch gate=0.55", "xresetb VDD VSS switch gate=0.6"),
        *switch(),
    ])


def switch():
    return [".subckt switch VDD VSS gate=0.5",
            "x1 drain g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5",
            "vg g VSS {gate}", "vd VDD drain 0",
            ".ends switch"]


@pytest.fixture(scope="module")
def models():
    return kits.load("sky130").spice.header("tt")


@pytest.fixture(scope="module")
def branch_currents(tmp_path_factory, models):
    """The two probed devices' currents from an operating point of their own."""
    folder = tmp_path_factory.mktemp("branches")
    output = ngspice(folder, "\n".join(["* switch currents", models, *switch(), "xa vdd 0 switch gate=0.55",
                                        "xb vdd 0 switch gate=0.6", "vdd vdd 0 1.8", ".control", "op",
                                        "print i(v.xa.vd) i(v.xb.vd)", ".endc", ".end"]) + "\n")
    found = dict(re.findall(r"(?m)^i\(v\.(x[ab])\.vd\) = (\S+)", output))
    assert len(found) == 2, output
    return abs(float(found["xa"])), abs(float(found["xb"]))


def run_osc(folder, clock, models):
    ngspice(folder, bench_deck("osc_sky130", osc_standin(clock), models))
    return post(folder, "osc", "osc.dat")


def test_osc_reads_a_known_clock(tmp_path, models, branch_currents):
    # 10 us period; high from the middle of the rising edge to the middle of
    # the falling edge, 2.98 us plus half of each 20 ns edge: 30.0 %
    figures = run_osc(tmp_path, "vclk CLK VSS pulse(0 {vdd} 1u 20n 20n 2.98u 10u)", models)
    assert close(figures["freq_khz"], 100.0)
    assert close(figures["duty_pct"], 30.0)
    assert close(figures["idd_ua"], 1.8 + sum(branch_currents) * 1e6)
    assert close(figures["ich_na"], sum(branch_currents) / 2 * 1e9)


def test_osc_with_swapped_edges_reads_the_other_duty(tmp_path, models):
    figures = run_osc(tmp_path, "vclk CLK VSS pulse({vdd} 0 1u 20n 20n 2.98u 10u)", models)
    assert close(figures["freq_khz"], 100.0)
    assert close(figures["duty_pct"], 70.0)


def test_osc_with_a_clock_that_stops_gives_no_figure(tmp_path, models):
    clock = "vclk CLK VSS pwl(0 0 1u 0 1.02u {vdd} 4u {vdd} 4.02u 0 11u 0 11.02u {vdd} 14u {vdd} 14.02u 0)"
    assert run_osc(tmp_path, clock, models) is None


# the line and temp benches on clocks that follow the supply and the temperature

def test_line_picks_the_largest_shift(tmp_path):
    # scale s = supply / 1.8: -5 % at s = 0.9, +1 % at s = 1.1
    rate = "100e3 * (1 + 0.3 * (v(VDD) / 1.8 - 1) - 2 * (v(VDD) / 1.8 - 1) * (v(VDD) / 1.8 - 1))"
    ngspice(tmp_path, bench_deck("line", standin(SMOOTH_CLOCK.format(rate=rate))))
    figures = post(tmp_path, "shift", "shift_pct", "line_nominal.dat", "line_low.dat", "line_high.dat")
    assert close(figures["shift_pct"], 5.0)
    assert close(figures["line_low_khz"], 95.0) and close(figures["line_high_khz"], 101.0)


def test_temp_picks_the_largest_drift(tmp_path):
    # d = T - 27: -1.568 % at -40 C, the largest, and -0.941 % at 125 C
    rate = "100e3 * (1 + 1e-4 * (temper - 27) - 2e-6 * (temper - 27) * (temper - 27))"
    ngspice(tmp_path, bench_deck("temp", standin(SMOOTH_CLOCK.format(rate=rate))))
    figures = post(tmp_path, "shift", "drift_pct", "temp_27.dat", "temp_-40.dat", "temp_0.dat", "temp_85.dat",
                   "temp_125.dat")
    assert close(figures["drift_pct"], 1.5678)
    assert close(figures["temp_m40_khz"], 98.4322) and close(figures["temp_27_khz"], 100.0)


# the other library's resistor

STRIPS = """* a stand-in for the sign-off netlist with two timing strips
.subckt wakeosc VDD VSS CLK
xr1 VDD n1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=99.695
xr2 n1 VSS VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=99.695
{clock}
{nets}
.ends wakeosc
"""


def strip_kohm(folder, models, model, extra=""):
    output = ngspice(folder, "\n".join(["* one strip", models, extra, f"xs a 0 0 {model} l=100", "vs a 0 0.1",
                                        ".control", "op", "print 0.1 / -i(vs) / 1e3", ".endc", ".end"]) + "\n",
                     name="strip")
    return float(re.search(r"(?m)^0\.1 / -i\(vs\) / 1e3 = (\S+)", output)[1])


def test_fixture_is_the_kit_model_renamed():
    kit_file = kits.pdk_root("sky130A") / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_0p69.model.spice"
    copy = [line for line in FIXTURE.read_text().splitlines() if not line.startswith("* ") and line != "*"]
    original = [line for line in kit_file.read_text().splitlines() if not line.startswith("* ") and line != "*"]
    assert copy == [line.replace("sky130_fd_pr__res_high_po_0p69", "other_res_high_po_0p69") for line in original]


def test_fixture_is_the_other_library(tmp_path, models):
    # 49.5 kohm per 100 um in the other library, 47.6 in the combined one,
    # which lies outside the goal's 2 %
    other = strip_kohm(tmp_path, models, "other_res_high_po_0p69",
                       f'.include "{FIXTURE}"\n.param sky130_fd_pr__res_high_po__var_mult=0')
    assert abs(other / 49.5 - 1) < 0.002
    assert abs(strip_kohm(tmp_path, models, "sky130_fd_pr__res_high_po_0p69") / 49.5 - 1) > 0.02


def other_library(folder, models, res="typ", path=None):
    """benches/other_library.py on a stand-in with two strips: exit status, figures and messages."""
    rate = "100e3 * (1 + 1e-4 * (temper - 27) - 2e-6 * (temper - 27) * (temper - 27))"
    netlist = folder / "cells.spice"
    netlist.write_text(STRIPS.format(clock=SMOOTH_CLOCK.format(rate=rate), nets=LATCH_NETS))
    header = folder / "header.spice"
    header.write_text(f"{models}\n.option seed=1 {options()}\n.temp 27\n.param vdd=1.8\n")
    env = spiceinit(folder) | {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist),
                               "SIGNOFF_HEADER": str(header), "SIGNOFF_RES": res}
    if path is not None:
        env["PATH"] = f"{path}:{env['PATH']}"
    result = subprocess.run([sys.executable, "benches/other_library.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


# 99.695 um: 389.90 ohm of ends and 491.36 ohm per um of body
STRIP_TYP_KOHM = (389.90 + 99.695 * 491.36) / 1e3
# the high and low corners move a strip by 5 sigma, sqrt(2 * 28.13^2 + (15.71 * l)^2) ohm each
STRIP_SIGMA_KOHM = math.sqrt(2 * 28.13 ** 2 + (15.71 * 99.695) ** 2) / 1e3


def test_other_library_command(tmp_path, models):
    code, figures, output = other_library(tmp_path, models)
    assert code == 0, output
    assert close(figures["freq_khz"], 100.0)
    assert close(figures["drift_pct"], 1.5678)
    assert close(figures["strip_kohm"], STRIP_TYP_KOHM)
    assert "other_res_high_po_0p69" in (tmp_path / "other_cells.spice").read_text()


@pytest.mark.parametrize("res, sigmas", [("high", 5), ("low", -5)])
def test_other_library_strip_follows_the_resistor_corner(tmp_path, models, res, sigmas):
    code, figures, output = other_library(tmp_path, models, res)
    assert code == 0, output
    assert close(figures["strip_kohm"], STRIP_TYP_KOHM + sigmas * STRIP_SIGMA_KOHM)
    assert close(figures["freq_khz"], 100.0)


def test_other_library_unknown_corner_fails(tmp_path, models):
    code, figures, output = other_library(tmp_path, models, "nominal")
    assert code == 1 and not figures
    assert "other_library: 'nominal' is not set or not known" in output


def failing_ngspice(folder, deck, how):
    """An ngspice that runs the real one and then fails on one deck, by its exit status or by an error line."""
    stub = folder / "bin" / "ngspice"
    stub.parent.mkdir()
    failure = "sys.exit(1)" if how == "status" else "print('Error: stand-in failure')"
    stub.write_text(f"#!{sys.executable}\nimport subprocess, sys\n"
                    f"result = subprocess.run([{shutil.which('ngspice')!r}, *sys.argv[1:]])\n"
                    f"if sys.argv[-1] == {deck!r}:\n    {failure}\nsys.exit(result.returncode)\n")
    stub.chmod(0o755)
    return stub.parent


@pytest.mark.parametrize("deck", ["strip.sp", "temp.sp"])
@pytest.mark.parametrize("how", ["status", "line"])
def test_other_library_fails_when_ngspice_fails(tmp_path, models, deck, how):
    code, figures, output = other_library(tmp_path, models, path=failing_ngspice(tmp_path, deck, how))
    assert code == 1 and not figures, output
    assert f"other_library: ngspice failed on {deck}" in output


def test_other_library_needs_a_strip():
    sys.path.insert(0, str(BENCHES))
    try:
        import other_library
    finally:
        sys.path.remove(str(BENCHES))
    renamed, length = other_library.renamed_netlist("xr1 a b VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=99.695\n")
    assert "other_res_high_po_0p69" in renamed and length == 99.695
    with pytest.raises(other_library.BenchError, match="no sky130_fd_pr__res_high_po_0p69 strip"):
        other_library.renamed_netlist("xr1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=10\n")
    with pytest.raises(other_library.BenchError, match="has no l"):
        other_library.renamed_netlist("xr1 a b VSS sky130_fd_pr__res_high_po_0p69 w=0.69\n")


def test_decks_are_the_netlisted_testbenches():
    result = subprocess.run([sys.executable, str(BENCHES / "netlist.py"), "--check"], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr


# the option set of each kit, which sign-off writes into every deck's header

OPTION_CARD = re.compile(r"(?im)^\s*\.options?\b")
# control lines that would change the solver after the header has set it
SOLVER_CONTROL = re.compile(r"(?im)^\s*(option|set)\s+(?!temp\s*=|wr_singlescale\b|wr_vecnames\b)\S")


def kit_configurations():
    return sorted(path for path in (ROOT / "signoff").glob("wakeosc_*.toml") if not path.name.endswith(".limits.toml"))


def test_sky130_option_set():
    words = options().split()
    assert words == ["method=gear", "reltol=1e-4", "abstol=1e-13", "vntol=1e-6"]


@pytest.mark.parametrize("path", kit_configurations(), ids=lambda path: path.stem)
def test_every_kit_running_the_decks_sets_its_own_options(path):
    settings = tomllib.loads(path.read_text())
    limits = tomllib.loads((ROOT / settings["include"]).read_text()) if "include" in settings else {}
    assert "spice" not in limits, f"{settings['include']} sets [spice], which belongs with the benches"
    decks = [bench for bench in settings.get("bench", []) if bench.get("deck", "").startswith("benches/")
             or "benches/" in bench.get("command", "")]
    if decks:
        words = [word.split("=")[0] for word in settings["spice"]["options"].split()]
        assert {"method", "reltol", "abstol", "vntol"} <= set(words) and len(words) == len(set(words)), words


@pytest.mark.parametrize("name", ["osc.sch", "osc_sky130.sp", "osc_sg13g2.sp", "line.sch", "line.sp", "temp.sch",
                                  "temp.sp", "startup.sch", "startup.sp", "hold.sch", "hold.sp"])
def test_decks_leave_the_options_to_the_header(name):
    text = (BENCHES / name).read_text()
    assert not OPTION_CARD.search(text), f"{name} sets its own options"
    assert not SOLVER_CONTROL.search(text), SOLVER_CONTROL.search(text)[0]


@pytest.mark.parametrize("line", [".options method=gear", ".option reltol=1e-5", "  .OPTIONS abstol=1e-14",
                                  "option reltol=1e-5", "set ngbehavior=hs"])
def test_option_lines_are_found(line):
    assert OPTION_CARD.search(line) or SOLVER_CONTROL.search(line)


@pytest.mark.parametrize("line", ["option temp=85", "set wr_singlescale", "set wr_vecnames", ".optional x",
                                  "* the option set"])
def test_other_lines_are_not_options(line):
    assert not (OPTION_CARD.search(line) or SOLVER_CONTROL.search(line))


def test_other_library_decks_take_the_header(tmp_path, models):
    code, _, output = other_library(tmp_path, models)
    assert code == 0, output
    header = f'.include "{tmp_path / "header.spice"}"'
    for name in ("strip", "temp"):
        lines = (tmp_path / f"{name}.sp").read_text().splitlines()
        assert lines[1] == header, lines[:3]
        assert not any(OPTION_CARD.match(line) or SOLVER_CONTROL.match(line) for line in lines), name


# the osc deck of each kit

@pytest.mark.parametrize("kit_name,vector", [("sky130", "@m.xdut.xreseta.x1.msky130_fd_pr__nfet_01v8[id]"),
                                             ("sg13g2", "@n.xdut.xreseta.x1.nsg13_hv_nmos[ids]")])
def test_osc_deck_probes_the_kits_own_switch(kit_name, vector):
    text = (BENCHES / f"osc_{kit_name}.sp").read_text()
    assert text.splitlines()[0].endswith(f", for {kit_name}")
    for line in text.splitlines():
        if line.startswith(("save ", "wrdata ")):
            assert vector in line and vector.replace("reseta", "resetb") in line
    assert "SWITCH_" not in text


def test_osc_deck_without_its_probe_token_fails():
    sys.path.insert(0, str(BENCHES))
    try:
        import netlist as bench_netlist
    finally:
        sys.path.remove(str(BENCHES))
    deck = "* osc bench\nsave v(clk) SWITCH_A_CURRENT\n.end\n"
    with pytest.raises(bench_netlist.NetlistError, match="SWITCH_B_CURRENT"):
        bench_netlist.kit_deck(deck, "osc", "sky130")
    with pytest.raises(KitError):
        bench_netlist.kit_deck(deck.replace("SWITCH_A", "SWITCH_B") + "SWITCH_A_CURRENT\n", "osc", "nokit")
