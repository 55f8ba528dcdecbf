import re
import subprocess
import sys
from pathlib import Path

import pytest

from hawkwake import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_cases  # noqa: E402

NAMES = ["time", "v(clk)", "v(vdd)", "v(ramp_end)", "v(xdut.a)"]
STEP = 1e-8
EDGE = 2e-8
SUPPLY = 1.8
RAMP = 1e-6


def rows(toggles, ramp=RAMP, stop=150e-6, reference=lambda time: 0.45, follow=False):
    """A clock that starts low and toggles at each time with a 20 ns linear edge, after a supply ramp."""
    table, count = [], round(stop / STEP)
    toggles = sorted(toggles)
    for index in range(count + 1):
        time = index * STEP
        supply = SUPPLY * min(1.0, time / ramp)
        done = [toggle for toggle in toggles if toggle <= time]
        level = len(done) % 2
        if done and time - done[-1] < EDGE:
            share = (time - done[-1]) / EDGE
            level = share if level else 1 - share
        clock = supply if follow else SUPPLY * level
        table.append((time, clock, supply, ramp, reference(time)))
    return table


def clock(first, periods, stop=150e-6):
    """Toggles of a clock whose whole periods are given in turn, then repeat the last one."""
    toggles, time, index = [], first, 0
    while time < stop:
        period = periods[min(index, len(periods) - 1)]
        toggles += [time, time + period / 2]
        time += period
        index += 1
    return toggles


def table_of(tmp_path, data, names=NAMES, name="startup.dat"):
    return measure.read_table(write(tmp_path / name, names, data))


def write(path, names, data):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                        for row in data) + "\n")
    return path


# the measurement on hand-placed clocks

def test_normal_start_reads_the_placed_edge(tmp_path):
    figures = measure.startup_figures(table_of(tmp_path, rows(clock(20e-6, [10e-6]))))
    # the middle of an edge that starts at 20 us, 1 us after the ramp
    assert abs(figures["first_edge_us"] - (20e-6 + EDGE / 2 - RAMP) * 1e6) <= STEP * 1e6
    assert figures["period_us"] == pytest.approx(10.0, abs=STEP * 1e6)
    assert figures["settle_us"] == 0.0


def test_clock_that_follows_the_supply_gives_no_figure(tmp_path):
    with pytest.raises(measure.MeasureError, match="no full-swing transition after the ramp"):
        measure.startup_figures(table_of(tmp_path, rows([], follow=True)))


def test_one_edge_and_no_more_gives_no_figure(tmp_path):
    with pytest.raises(measure.MeasureError, match="0 whole periods follow the first edge"):
        measure.startup_figures(table_of(tmp_path, rows([20e-6])))


def test_edge_that_begins_in_the_ramp_is_not_counted(tmp_path):
    # the rising edge starts 5 ns before the ramp ends, so its 10 % point lies inside the ramp
    toggles = clock(RAMP - 5e-9, [10e-6])
    figures = measure.startup_figures(table_of(tmp_path, rows(toggles)))
    falling = toggles[1]
    assert abs(figures["first_edge_us"] - (falling + EDGE / 2 - RAMP) * 1e6) <= STEP * 1e6


def test_edge_that_begins_just_after_the_ramp_counts(tmp_path):
    toggles = clock(RAMP + 5e-9, [10e-6])
    figures = measure.startup_figures(table_of(tmp_path, rows(toggles)))
    assert abs(figures["first_edge_us"] - (5e-9 + EDGE / 2) * 1e6) <= STEP * 1e6


@pytest.mark.parametrize("periods, kept", [
    ([10.6e-6, 10e-6], False),
    ([9.4e-6, 10e-6], False),
    ([10e-6, 10e-6, 10.6e-6, 10e-6], False),
    ([10e-6, 10e-6, 9.4e-6, 10e-6], False),
    ([10.4e-6, 10e-6], True),
    ([9.6e-6, 10e-6], True),
    ([10e-6, 10e-6, 10.4e-6, 10e-6], True),
    ([10e-6, 10e-6, 9.6e-6, 10e-6], True),
    # 5.1 % and 4.9 % off the settled period, both ways
    ([10.51e-6, 10e-6], False),
    ([9.49e-6, 10e-6], False),
    ([10.49e-6, 10e-6], True),
    ([9.51e-6, 10e-6], True),
    ([10e-6, 10e-6, 10.51e-6, 10e-6], False),
    ([10e-6, 10e-6, 10.49e-6, 10e-6], True),
    # the fourth period is not one of the three that the rule checks
    ([10e-6, 10e-6, 10e-6, 10.6e-6, 10e-6], True),
])
def test_periods_just_past_the_rule(tmp_path, periods, kept):
    figures = measure.startup_figures(table_of(tmp_path, rows(clock(20e-6, periods))))
    assert ("first_edge_us" in figures) == kept
    assert figures["period_us"] == pytest.approx(10.0, abs=STEP * 1e6)


def test_run_that_ends_unsettled_fails(tmp_path):
    toggles = clock(20e-6, [10e-6])
    # the last whole period is 2 % longer than the one before
    last = [toggle for toggle in toggles if toggle > 120e-6]
    toggles = [toggle for toggle in toggles if toggle <= 120e-6] + [toggle + 0.2e-6 for toggle in last]
    with pytest.raises(measure.MeasureError, match="differ by more than 1%"):
        measure.startup_figures(table_of(tmp_path, rows(toggles)))


@pytest.mark.parametrize("delay, settled", [(0.09e-6, True), (0.11e-6, False)])
def test_last_periods_just_inside_and_past_the_agreement(tmp_path, delay, settled):
    # the last whole period but one is 0.9 % or 1.1 % longer than the last
    toggles = [toggle + (delay if toggle > 120e-6 else 0.0) for toggle in clock(20e-6, [10e-6])]
    table = table_of(tmp_path, rows(toggles))
    if settled:
        figures = measure.startup_figures(table)
        assert figures["period_us"] == pytest.approx(10.0 + delay * 1e6 / 2, abs=STEP * 1e6)
        assert "first_edge_us" in figures
    else:
        with pytest.raises(measure.MeasureError, match="differ by more than 1%"):
            measure.startup_figures(table)


def test_too_short_a_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="4 whole periods follow the first edge"):
        measure.startup_figures(table_of(tmp_path, rows(clock(20e-6, [10e-6]), stop=65e-6)))


@pytest.mark.parametrize("start, end", [(0.5, 0.45), (0.4, 0.45)])
def test_settling_against_a_hand_value(tmp_path, start, end):
    # a step at 15 us seen through a 10 us window leaves 1 % of 0.45 V when 0.9 us of
    # the window still lies before the step, at 24.1 us, which is 23.1 us after the ramp
    reference = lambda time: start if time < 15e-6 else end  # noqa: E731
    figures = measure.startup_figures(table_of(tmp_path, rows(clock(20e-6, [10e-6]), reference=reference)))
    assert figures["settle_us"] == pytest.approx(23.1, abs=0.02)


def test_ramp_column_is_required_and_single(tmp_path):
    data = rows(clock(20e-6, [10e-6]), stop=100e-6)
    with pytest.raises(measure.MeasureError, match="no vector v\\(ramp_end\\)"):
        measure.startup_figures(table_of(tmp_path, [row[:3] + row[4:] for row in data],
                                         names=NAMES[:3] + NAMES[4:]))
    changed = [row[:3] + (row[3] * (2 if row[0] > 50e-6 else 1),) + row[4:] for row in data]
    with pytest.raises(measure.MeasureError, match="holds 2 values"):
        measure.startup_figures(table_of(tmp_path, changed))
    late = [row[:3] + (200e-6,) + row[4:] for row in data]
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.startup_figures(table_of(tmp_path, late))


def startup_command(folder, name="startup.dat"):
    result = subprocess.run([sys.executable, "-m", "hawkwake.measure", "--dir", str(folder), "startup", name],
                            cwd=ROOT, capture_output=True, text=True)
    return result.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)), result.stderr


def test_command_prints_the_figure_only_when_the_rule_holds(tmp_path):
    write(tmp_path / "good.dat", NAMES, rows(clock(20e-6, [10e-6])))
    code, figures, _ = startup_command(tmp_path, "good.dat")
    assert code == 0 and set(figures) == {"first_edge_us", "period_us", "settle_us"}
    write(tmp_path / "off.dat", NAMES, rows(clock(20e-6, [10.6e-6, 10e-6])))
    code, figures, error = startup_command(tmp_path, "off.dat")
    assert code == 0 and "first_edge_us" not in figures and "off the settled" in error


@pytest.mark.parametrize("text", [None, "", "time v(clk)\n0 0\n1e-9 garbled\n"])
def test_command_fails_on_a_missing_or_garbled_table(tmp_path, text):
    if text is not None:
        (tmp_path / "startup.dat").write_text(text)
    code, figures, _ = startup_command(tmp_path)
    assert code == 1 and not figures


# the forced starts of benches/startup_cases.py

NETLIST = """.subckt inv D G VSS
.ends inv
.subckt wakeosc VDD VSS CLK
xa Q QB VSS inv
xb QB Q VSS inv
.ends wakeosc
"""


def test_forced_netlist_puts_the_switches_inside_the_block():
    text = startup_cases.forced_netlist(NETLIST, (("Q", "VDD"), ("QB", "VSS")))
    block = text[text.index(".subckt wakeosc"):text.index(".ends wakeosc")]
    assert "sforce_q Q VDD force_on 0 force_switch" in block
    assert "sforce_qb QB VSS force_on 0 force_switch" in block


def test_forced_netlist_needs_the_block_and_the_node():
    with pytest.raises(startup_cases.BenchError, match="no wakeosc subcircuit"):
        startup_cases.forced_netlist(NETLIST.replace("wakeosc", "other"), (("Q", "VDD"),))
    with pytest.raises(startup_cases.BenchError, match="has no node CAPA"):
        startup_cases.forced_netlist(NETLIST, (("CAPA", "VDD"),))


def test_case_deck_probes_the_forced_nodes(tmp_path):
    deck = startup_cases.case_deck("latch_q", tmp_path / "header.spice", tmp_path / "cells.spice",
                                   (("Q", "VDD"), ("QB", "VSS")))
    assert ".param ramp_us=1" in deck and "vforce force_on 0 pwl(" in deck
    assert sum(f"{startup_cases.WRITTEN} v(xdut.q) v(xdut.qb)" in line for line in deck.splitlines()) == 2
    assert deck.rstrip().endswith(".end") and deck.count("\n.end\n") == 1


def test_case_deck_fails_when_the_bench_changes(tmp_path, monkeypatch):
    bench = tmp_path / "startup.sp"
    bench.write_text("* startup\n.control\nwrdata startup.dat v(clk)\n.endc\n.end\n")
    monkeypatch.setattr(startup_cases, "DECK", bench)
    with pytest.raises(startup_cases.BenchError, match="no longer saves and writes"):
        startup_cases.case_deck("latch_q", tmp_path / "h", tmp_path / "c", (("Q", "VDD"),))


@pytest.mark.parametrize("value, rail, holds", [
    (SUPPLY * 0.96, "VDD", True), (SUPPLY * 0.94, "VDD", False),
    (SUPPLY * 0.04, "VSS", True), (SUPPLY * 0.06, "VSS", False),
])
def test_forced_node_must_reach_its_rail(tmp_path, value, rail, holds):
    names = NAMES + ["v(xdut.q)"]
    data = [row + (value,) for row in rows([], stop=3e-6)]
    table = table_of(tmp_path, data, names=names)
    if holds:
        startup_cases.check_forced(table, (("Q", rail),))
    else:
        with pytest.raises(startup_cases.BenchError, match="not at"):
            startup_cases.check_forced(table, (("Q", rail),))


@pytest.mark.parametrize("shares, missed", [((1.0, 0.5), "QB"), ((0.5, 0.0), "Q")])
def test_every_forced_node_is_checked(tmp_path, shares, missed):
    # Q is forced to VDD and QB to VSS, and one of them sits at half the supply
    names = NAMES + ["v(xdut.q)", "v(xdut.qb)"]
    data = [row + (shares[0] * row[2], shares[1] * row[2]) for row in rows([], stop=3e-6)]
    with pytest.raises(startup_cases.BenchError, match=f"^{missed} was 0.900 V, not at"):
        startup_cases.check_forced(table_of(tmp_path, data, names=names), (("Q", "VDD"), ("QB", "VSS")))


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_forced_node_is_read_when_the_ramp_ends(tmp_path, rail):
    # off its rail at every sample but the one at the end of the ramp, and then the other way
    at_end = [abs(row[0] - RAMP) < STEP / 2 for row in rows([], stop=3e-6)]
    assert sum(at_end) == 1
    level = (lambda supply: supply) if rail == "VDD" else (lambda supply: 0.0)
    names = NAMES + ["v(xdut.q)"]
    held = [row + (level(row[2]) if end else SUPPLY / 2,) for row, end in zip(rows([], stop=3e-6), at_end)]
    startup_cases.check_forced(table_of(tmp_path, held, names=names), (("Q", rail),))
    lost = [row + (SUPPLY / 2 if end else level(row[2]),) for row, end in zip(rows([], stop=3e-6), at_end)]
    with pytest.raises(startup_cases.BenchError, match="Q was 0.900 V, not at"):
        startup_cases.check_forced(table_of(tmp_path, lost, names=names), (("Q", rail),))


# the whole command on tables placed by a stand-in ngspice

CASE_NETLIST = """.subckt wakeosc VDD VSS CLK
xa CAPA CAPB Q QB SA SB VDD VSS CLK cell
.ends wakeosc
"""


def run_cases(tmp_path, periods):
    """startup_cases.py with an ngspice that writes each case's table, its clock's periods from periods."""
    tables = tmp_path / "tables"
    tables.mkdir()
    for name, pairs in startup_cases.CASES.items():
        data = [row + tuple(row[2] if rail == "VDD" else 0.0 for _, rail in pairs)
                for row in rows(clock(20e-6, periods.get(name, [10e-6])), stop=100e-6)]
        write(tables / f"{name}.dat", NAMES + [f"v(xdut.{node.lower()})" for node, _ in pairs], data)
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(f"#!{sys.executable}\nimport shutil, sys\nfrom pathlib import Path\n"
                    f"shutil.copy(Path({str(tables)!r}) / (Path(sys.argv[-1]).stem + '.dat'), 'startup.dat')\n")
    stub.chmod(0o755)
    (tmp_path / "cells.spice").write_text(CASE_NETLIST)
    (tmp_path / "run").mkdir()
    env = {"PATH": f"{stub.parent}:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    result = subprocess.run([sys.executable, "benches/startup_cases.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    return result.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)), result.stderr


def test_cases_command_prints_every_first_edge(tmp_path):
    code, figures, error = run_cases(tmp_path, {})
    assert code == 0, error
    assert set(figures) == {f"{name}_first_edge_us" for name in startup_cases.CASES}
    # the middle of an edge that starts at 20 us, 1 us after the ramp
    assert all(abs(float(value) - 19.01) <= STEP * 1e6 for value in figures.values()), figures


def test_case_that_breaks_the_rule_fails_the_command(tmp_path):
    code, figures, error = run_cases(tmp_path, {"latch_q": [10.6e-6, 10e-6]})
    assert code == 1 and not figures
    assert "latch_q breaks the start-up rule" in error and "off the settled" in error
    assert "Traceback" not in error
