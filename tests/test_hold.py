import subprocess
import sys
from pathlib import Path

import pytest

from hawkwake import measure

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["time", "v(clk)", "v(vdd)", "v(ramp_end)", "v(xdut.su)", "v(xdut.h)", "v(xdut.ready)"]
STEP = 1e-7
SUPPLY = 1.8
RAMP = 1e-6
STOP = 1e-3 + RAMP
PERIOD = 10e-6


def clock_level(time, stops):
    """A square wave of PERIOD that starts at 20 us and stays low from stops on; edges take one step."""
    if time < 20e-6 or time >= stops:
        return 0.0
    steps = round((time - 20e-6) / STEP) % round(PERIOD / STEP)
    return SUPPLY if steps < round(PERIOD / STEP / 2) else 0.0


def rows(su=lambda time: 0.01, hold=lambda time: SUPPLY, stops=float("inf"), stop=STOP):
    table, count = [], round(stop / STEP)
    for index in range(count + 1):
        time = index * STEP
        table.append((time, clock_level(time, stops), SUPPLY * min(1.0, time / RAMP), RAMP, su(time), hold(time),
                      SUPPLY))
    return table


def table_of(tmp_path, data, names=NAMES):
    path = tmp_path / "hold.dat"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                        for row in data) + "\n")
    return measure.read_table(path)


def test_a_running_block_reads_its_rest_levels(tmp_path):
    figures = measure.hold_figures(table_of(tmp_path, rows()))
    assert figures["su_rest_v"] == pytest.approx(0.01)
    assert figures["h_least_pct"] == pytest.approx(100)
    # edges every 5 us from 805 to 1000 us, since the window opens at 801 us
    assert figures["late_edges"] == 40


def test_rest_level_is_a_mean_over_the_window_alone(tmp_path):
    # 0.4 V before the window, then 0 V for the first half of it and 0.1 V for the second half
    start = STOP - measure.REST_WINDOW

    def su(time):
        return 0.4 if time < start else 0.0 if time < start + measure.REST_WINDOW / 2 else 0.1

    assert measure.hold_figures(table_of(tmp_path, rows(su=su)))["su_rest_v"] == pytest.approx(0.05, abs=2e-4)


@pytest.mark.parametrize("dip, least", [(STOP - 100e-6, 50.0), (STOP - 300e-6, 100.0)], ids=["inside", "before"])
def test_least_hold_level_counts_inside_the_window_only(tmp_path, dip, least):
    def hold(time):
        return SUPPLY / 2 if dip <= time < dip + 10e-6 else SUPPLY

    assert measure.hold_figures(table_of(tmp_path, rows(hold=hold)))["h_least_pct"] == pytest.approx(least)


# stopped at 791 us the last edge lies before the window; at 811 us the fall at 805 us,
# the rise at 810 us and the forced fall at 811 us lie in it
@pytest.mark.parametrize("stops, edges", [(STOP - 210e-6, 0), (STOP - 190e-6, 3)], ids=["before", "inside"])
def test_a_clock_that_stops_makes_no_late_edges(tmp_path, stops, edges):
    assert measure.hold_figures(table_of(tmp_path, rows(stops=stops)))["late_edges"] == edges


@pytest.mark.parametrize("extra, fails", [(0, True), (STEP, False)], ids=["equal", "one_step_longer"])
def test_a_run_no_longer_than_the_window_after_the_ramp_fails(tmp_path, extra, fails):
    data = rows(stop=RAMP + measure.REST_WINDOW + extra)
    if fails:
        with pytest.raises(measure.MeasureError, match="within the 200 us window"):
            measure.hold_figures(table_of(tmp_path, data))
    else:
        assert measure.hold_figures(table_of(tmp_path, data))["su_rest_v"] == pytest.approx(0.01)


@pytest.mark.parametrize("dropped", ["v(xdut.su)", "v(xdut.h)", "v(clk)", "v(ramp_end)"])
def test_a_missing_column_fails(tmp_path, dropped):
    index = NAMES.index(dropped)
    data = [row[:index] + row[index + 1:] for row in rows()]
    with pytest.raises(measure.MeasureError, match=r"no vector"):
        measure.hold_figures(table_of(tmp_path, data, [name for name in NAMES if name != dropped]))


def test_command_prints_the_figures_and_fails_on_a_garbled_table(tmp_path):
    table_of(tmp_path, rows())
    command = [sys.executable, "-m", "hawkwake.measure", "--dir", str(tmp_path), "hold", "hold.dat"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["su_rest_v", "h_least_pct", "late_edges"]
    path = tmp_path / "hold.dat"
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "not a number" in result.stderr


STANDIN = """.subckt wakeosc VDD VSS CLK
vsu su VSS 0.02
vh h VSS pwl(0 0 100u 0 101u 1.8)
rready ready VDD 1k
vclk CLK VSS pulse(0 1.8 20u 20n 20n 4.98u 10u)
.ends wakeosc"""


def test_deck_writes_what_the_measurement_reads(tmp_path):
    deck = (ROOT / "benches" / "hold.sp").read_text().splitlines()
    deck = "\n".join([deck[0], ".param vdd=1.8 ramp_us=1", STANDIN, *deck[1:]]) + "\n"
    (tmp_path / "hold.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = measure.hold_figures(measure.read_table(tmp_path / "hold.dat"))
    assert figures["su_rest_v"] == pytest.approx(0.02)
    assert figures["h_least_pct"] == pytest.approx(100)
    assert figures["late_edges"] == 40
