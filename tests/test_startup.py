import re
import subprocess
import sys
from pathlib import Path

import pytest

from hawkwake import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_cases  # noqa: E402

NAMES = ["time", "v(clk)", "v(vdd)", "v(ramp_end)", "v(xdut.a)", "v(xdut.q)", "v(xdut.ready)"]
STEP = 1e-8
EDGE = 2e-8
SUPPLY = 1.8
RAMP = 1e-6
# READY rises here, while every placed clock is low
READY_AT = 10.5e-6


def edge(start):
    """A 20 ns linear rise from 0 V to the supply that starts at start."""
    return lambda time: SUPPLY * min(1.0, max(0.0, (time - start) / EDGE))


def supply(time, ramp=RAMP):
    return SUPPLY * min(1.0, time / ramp)


def pulse(start, width=1e-7):
    """A rise at start and a fall width later, both on 20 ns edges."""
    return lambda time: edge(start)(time) - edge(start + width)(time)


def rows(toggles, ramp=RAMP, stop=150e-6, reference=lambda time: 0.45, follow=False, latch=lambda time: 0.0,
         ready=edge(READY_AT)):
    """A clock that starts low and toggles at each time with a 20 ns linear edge, after a supply ramp.

    Q and READY are functions of time, Q low and READY rising at READY_AT unless given.
    """
    table, count = [], round(stop / STEP)
    toggles = sorted(toggles)
    for index in range(count + 1):
        time = index * STEP
        powered = supply(time, ramp)
        done = [toggle for toggle in toggles if toggle <= time]
        level = len(done) % 2
        if done and time - done[-1] < EDGE:
            share = (time - done[-1]) / EDGE
            level = share if level else 1 - share
        clock = powered if follow else SUPPLY * level
        table.append((time, clock, powered, ramp, reference(time), latch(time), ready(time)))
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


# the latch against READY

def latch_figures(tmp_path, latch, ready=edge(READY_AT), ramp=RAMP):
    return measure.startup_figures(table_of(tmp_path, rows(clock(20e-6, [10e-6]), ramp=ramp, latch=latch,
                                                           ready=ready)))


@pytest.mark.parametrize("shift, held", [(-STEP, False), (STEP, True)])
def test_q_must_rise_after_ready(tmp_path, capsys, shift, held):
    # the middle of Q's rise lies 10 ns before or after READY's, which is at 10.51 us
    figures = latch_figures(tmp_path, edge(READY_AT + shift))
    assert ("first_edge_us" in figures) == held
    assert ("while READY was still low, so no first_edge_us" in capsys.readouterr().err) != held


@pytest.mark.parametrize("shift, held", [(-STEP, True), (STEP, False)])
def test_q_must_be_low_when_ready_rises(tmp_path, capsys, shift, held):
    # Q follows the supply up, as a latch forced high leaves it, and falls 10 ns before or after READY rises
    figures = latch_figures(tmp_path, lambda time: supply(time) - edge(READY_AT + shift)(time))
    assert ("first_edge_us" in figures) == held
    assert ("Q was already high when READY rose at 10.51 us" in capsys.readouterr().err) != held


def test_ready_that_never_rises_gives_no_figure(tmp_path, capsys):
    figures = latch_figures(tmp_path, lambda time: 0.0, ready=lambda time: 0.0)
    assert "first_edge_us" not in figures and set(figures) == {"period_us", "settle_us"}
    assert "READY never rose past half the supply after 0.9 us, so no first_edge_us" in capsys.readouterr().err


@pytest.mark.parametrize("share, held", [(0.49, False), (0.51, True)])
def test_ready_must_pass_half_the_supply(tmp_path, share, held):
    figures = latch_figures(tmp_path, lambda time: 0.0, ready=lambda time: share * edge(READY_AT)(time))
    assert ("first_edge_us" in figures) == held


@pytest.mark.parametrize("share, held", [(0.49, True), (0.51, False)])
def test_q_that_stops_short_of_half_the_supply_holds(tmp_path, share, held):
    figures = latch_figures(tmp_path, lambda time: share * pulse(5e-6)(time))
    assert ("first_edge_us" in figures) == held


@pytest.mark.parametrize("middle, held", [(8.9e-6, True), (9.1e-6, False)])
def test_watch_starts_at_ninety_percent_of_the_supply(tmp_path, middle, held):
    # a 10 us ramp reaches 90 % at 9 us; Q pulses at 89 % or 91 % of the supply and is low again by 9 us
    figures = latch_figures(tmp_path, pulse(middle - EDGE / 2, 5e-8), ramp=10e-6)
    assert ("first_edge_us" in figures) == held


@pytest.mark.parametrize("rise, held", [(5.03e-6, True), (8e-6, False)])
def test_q_is_judged_by_ready_at_its_own_rise(tmp_path, rise, held):
    # READY is high from 5 us to 5.1 us and for good from 10.5 us; Q pulses inside the first
    # stretch, or between the two
    figures = latch_figures(tmp_path, pulse(rise, 3e-8), ready=lambda time: pulse(5e-6)(time) + edge(READY_AT)(time))
    assert ("first_edge_us" in figures) == held


@pytest.mark.parametrize("missing", ["v(xdut.q)", "v(xdut.ready)"])
def test_table_without_q_or_ready_fails(tmp_path, missing):
    index = NAMES.index(missing)
    names = NAMES[:index] + NAMES[index + 1:]
    data = [row[:index] + row[index + 1:] for row in rows(clock(20e-6, [10e-6]))]
    with pytest.raises(measure.MeasureError, match=re.escape(f"no vector {missing}")):
        measure.startup_figures(table_of(tmp_path, data, names=names))
    write(tmp_path / "startup.dat", names, data)
    code, figures, error = startup_command(tmp_path)
    assert code == 1 and not figures and f"no vector {missing}" in error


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
    write(tmp_path / "early.dat", NAMES, rows(clock(20e-6, [10e-6]), latch=edge(READY_AT - STEP)))
    code, figures, error = startup_command(tmp_path, "early.dat")
    assert code == 0 and set(figures) == {"period_us", "settle_us"}
    assert "measure: Q rose past half the supply at 10.5 us, while READY was still low, so no first_edge_us" in error


@pytest.mark.parametrize("text", [None, "", "time v(clk)\n0 0\n1e-9 garbled\n"])
def test_command_fails_on_a_missing_or_garbled_table(tmp_path, text):
    if text is not None:
        (tmp_path / "startup.dat").write_text(text)
    code, figures, _ = startup_command(tmp_path)
    assert code == 1 and not figures


def test_startup_deck_writes_every_vector_that_the_figures_read():
    deck = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    read = {measure.CLOCK, measure.SUPPLY, measure.RAMP_END, measure.REFERENCE, measure.LATCH, measure.READY}
    for verb in ("save ", "wrdata startup.dat "):
        lines = [line for line in deck if line.startswith(verb)]
        assert len(lines) == 1 and read <= set(lines[0].split()), lines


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
    # Q is written by the bench itself, so only QB is added
    assert sum(line.endswith(f"{startup_cases.WRITTEN} v(xdut.qb)") for line in deck.splitlines()) == 2
    assert deck.rstrip().endswith(".end") and deck.count("\n.end\n") == 1


def test_case_deck_takes_the_options_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    pairs = startup_cases.CASES["latch_q"]
    lines = startup_cases.case_deck("latch_q", header, tmp_path / "cells.spice", pairs).splitlines()
    assert lines[1] == f'.include "{header}"'
    assert not [line for line in lines if re.match(r"(?i)\s*\.options?\b|\s*option\s", line)]


def test_case_deck_writes_each_vector_once(tmp_path):
    deck = startup_cases.case_deck("reference_off", tmp_path / "header.spice", tmp_path / "cells.spice",
                                   startup_cases.CASES["reference_off"])
    written = [line for line in deck.splitlines() if line.startswith(("save ", "wrdata "))]
    assert len(written) == 2
    for line in written:
        vectors = line.split()[1:] if line.startswith("save ") else line.split()[2:]
        assert vectors == [*startup_cases.WRITTEN.split(), "v(xdut.gl)", "v(xdut.b)"]


def test_reference_off_holds_the_reference_at_zero_current():
    assert startup_cases.CASES["reference_off"] == (("GL", "VDD"), ("A", "VSS"), ("B", "VSS"))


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
    table = table_of(tmp_path, rows([], stop=3e-6, latch=lambda time: value))
    if holds:
        startup_cases.check_forced(table, (("Q", rail),))
    else:
        with pytest.raises(startup_cases.BenchError, match="not at"):
            startup_cases.check_forced(table, (("Q", rail),))


@pytest.mark.parametrize("shares, missed", [((1.0, 0.5), "QB"), ((0.5, 0.0), "Q")])
def test_every_forced_node_is_checked(tmp_path, shares, missed):
    # Q is forced to VDD and QB to VSS, and one of them sits at half the supply
    data = [row + (shares[1] * row[2],) for row in rows([], stop=3e-6, latch=lambda time: shares[0] * supply(time))]
    with pytest.raises(startup_cases.BenchError, match=f"^{missed} was 0.900 V, not at"):
        startup_cases.check_forced(table_of(tmp_path, data, names=NAMES + ["v(xdut.qb)"]),
                                   (("Q", "VDD"), ("QB", "VSS")))


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_forced_node_is_read_when_the_ramp_ends(tmp_path, rail):
    # off its rail at every sample but the one at the end of the ramp, and then the other way
    at_end = [abs(row[0] - RAMP) < STEP / 2 for row in rows([], stop=3e-6)]
    assert sum(at_end) == 1
    level = supply if rail == "VDD" else (lambda time: 0.0)

    def held(time):
        return level(time) if abs(time - RAMP) < STEP / 2 else SUPPLY / 2

    def lost(time):
        return SUPPLY / 2 if abs(time - RAMP) < STEP / 2 else level(time)

    startup_cases.check_forced(table_of(tmp_path, rows([], stop=3e-6, latch=held)), (("Q", rail),))
    with pytest.raises(startup_cases.BenchError, match="Q was 0.900 V, not at"):
        startup_cases.check_forced(table_of(tmp_path, rows([], stop=3e-6, latch=lost)), (("Q", rail),))


# the whole command on tables placed by a stand-in ngspice

CASE_NETLIST = """.subckt wakeosc VDD VSS CLK
xa CAPA CAPB Q QB SA SB GL A B VDD VSS CLK cell
.ends wakeosc
"""


def forced(rail, after):
    """A node at its rail until the ramp ends, and given by after from then on."""
    return lambda time: (supply(time) if rail == "VDD" else 0.0) if time <= RAMP + STEP / 2 else after(time)


def run_cases(tmp_path, periods, latches=None, unforced=()):
    """startup_cases.py with an ngspice that writes each case's table.

    A case's clock has the periods of periods and its Q the latch of latches
    after the ramp, or 10 us and a cleared latch.  The cases of unforced keep
    that Q during the ramp too.
    """
    tables = tmp_path / "tables"
    tables.mkdir()
    for name, pairs in startup_cases.CASES.items():
        rails = {f"v(xdut.{node.lower()})": rail for node, rail in pairs}
        latch = (latches or {}).get(name, lambda time: 0.0)
        if "v(xdut.q)" in rails:
            rail = rails.pop("v(xdut.q)")
            latch = latch if name in unforced else forced(rail, latch)
        reference = lambda time: 0.45  # noqa: E731
        if "v(xdut.a)" in rails:
            reference = forced(rails.pop("v(xdut.a)"), reference)
        data = [row + tuple(row[2] if rail == "VDD" else 0.0 for rail in rails.values())
                for row in rows(clock(20e-6, periods.get(name, [10e-6])), stop=100e-6, latch=latch,
                                reference=reference)]
        write(tables / f"{name}.dat", NAMES + list(rails), data)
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
    assert "reference_off_first_edge_us" in figures
    # the middle of an edge that starts at 20 us, 1 us after the ramp
    assert all(abs(float(value) - 19.01) <= STEP * 1e6 for value in figures.values()), figures


@pytest.mark.parametrize("name", ["latch_q", "reference_off"])
def test_case_that_breaks_the_rule_gives_no_figure(tmp_path, name):
    code, figures, error = run_cases(tmp_path, {name: [10.6e-6, 10e-6]})
    assert code == 0, error
    assert set(figures) == {f"{other}_first_edge_us" for other in startup_cases.CASES if other != name}
    assert f"{name} breaks the start-up rule" in error and "off the settled" in error
    assert "Traceback" not in error


def test_case_whose_latch_flips_before_ready_gives_no_figure(tmp_path):
    code, figures, error = run_cases(tmp_path, {}, {"reference_off": edge(READY_AT - STEP)})
    assert code == 0, error
    assert "reference_off_first_edge_us" not in figures and len(figures) == len(startup_cases.CASES) - 1
    assert "reference_off breaks the start-up rule" in error and "while READY was still low" in error
    assert "Traceback" not in error


def test_case_whose_forced_node_missed_its_rail_fails_the_command(tmp_path):
    # the table holds Q at half the supply, although latch_q forces it to VDD
    code, figures, error = run_cases(tmp_path, {}, {"latch_q": lambda time: SUPPLY / 2}, unforced={"latch_q"})
    assert code == 1 and not figures
    assert "startup_cases: Q was 0.900 V, not at VDD, when the ramp ended" in error
