import math
from dataclasses import replace
from pathlib import Path

import pytest

from hawkwake.kit import load
from hawkwake.sizing import fit, settling, solve, sweep
from hawkwake.sizing.design import DesignError, Models, Part
from hawkwake.sizing.inputs import Corner, SizingError, read_toml

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"


def _design(kit_name):
    """The committed design: M1, the resistor strips and the mirror counts of sizes.toml."""
    inputs = read_toml(ROOT / "design" / kit_name / "sizing.toml", "sizing inputs")
    sizes = read_toml(ROOT / "design" / kit_name / "sizes.toml", "sizes file")
    resistor = sizes["cell"]["timing_res"]
    m1 = sizes["device"]["m1"]
    design = solve.base_design(inputs, resistor["device"])
    design = replace(design, m1=Part(m1["role"], float(m1["w"]), float(m1["l"]),
                                     m1["segments"], m1["nf"]),
                     strips=resistor["strips"], strip_length=float(resistor["l"]))
    assert settling.mirror_table(design) == {
        key: sizes["cell"]["bias_mirror"][key]
        for key in ("device", "w", "l", "inputs", "outputs")}
    return inputs, design


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Kit, design and tt models per kit: M1 and the resistor from the committed
    cases, the other parts swept fresh at three temperatures."""
    found = {}

    def get(kit_name):
        if kit_name in found:
            return found[kit_name]
        kit = load(kit_name)
        inputs, design = _design(kit_name)
        mos = fit.fit_mos(sweep.read_csv(CASES / kit_name / "mos.csv", "mos"), 9.0)
        resistors = fit.fit_res(sweep.read_csv(CASES / kit_name / "res.csv", "res"))
        models = {(role, w, l, segments): value
                  for (role, _, w, l, segments), value in mos.items()}
        currents = inputs["sweep"]["currents"]
        for name in ("unit", "follower"):
            part = getattr(design, name)
            if part.key in models:
                continue
            folder = tmp_path_factory.mktemp(f"{kit_name}_{name}")
            points = sweep.mos(kit, part.role, "tt", [(part.w, part.l, part.segments)],
                               currents[name], [-13.0, 27.0, 67.0], folder)
            (key, value), = fit.fit_mos(points, 6.0).items()
            models[part.key] = value
        resistor = resistors[(design.resistor, "kit", "tt", "typ")]
        found[kit_name] = (kit, design, Models(models, resistor, None))
        return found[kit_name]

    return get


# the transient against the hand model, from half the unit current at tt and 27 C

TOLERANCE = 0.25


@pytest.fixture(scope="module")
def simulated_loop(typical, tmp_path_factory):
    """The transient of the reference loop per kit, run once."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit, design, models = typical(kit_name)
            found[kit_name] = settling.transient(kit, design, models,
                                                 tmp_path_factory.mktemp(f"loop_{kit_name}"),
                                                 27.0, 0.5)
        return found[kit_name]

    return get


@pytest.fixture(scope="module")
def simulated_line(typical, tmp_path_factory):
    """The gate-line capacitance from the kit devices per kit, run once."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit, design, models = typical(kit_name)
            found[kit_name] = settling.simulated_line(kit, design, models,
                                                      tmp_path_factory.mktemp(f"line_{kit_name}"))
        return found[kit_name]

    return get


@pytest.mark.parametrize("kit_name", [
    "sky130",
    pytest.param("sg13g2", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="hand 13.6 and 22.2 us against 10.0 and 16.2 us simulated, 35.5 and 36.5 % "
               "long: the hand gate line is 4.63 pF and the simulated one 3.51 pF")),
])
def test_transient_agrees_with_hand_model(kit_name, typical, simulated_loop, monkeypatch):
    kit, design, models = typical(kit_name)
    simulated = simulated_loop(kit_name)
    assert simulated["start"] == pytest.approx(0.5, abs=0.03)
    assert abs(simulated["overshoot"]) < 0.01
    for key in ("to 5 %", "to 1 %"):
        assert simulated["outputs " + key] == pytest.approx(simulated[key], rel=0.02)

    # the hand model from the start the simulator had
    hand = settling.settling(kit, design, models, 27.0, simulated["start"])
    for key in ("to 5 %", "to 1 %"):
        assert abs(hand[key] / simulated[key] - 1) <= TOLERANCE, (key, hand[key], simulated[key])

    # the last decade is near enough to one exponential
    tail = (simulated["to 1 %"] - simulated["to 5 %"]) / math.log(5)
    assert abs(hand["time constant"] / tail - 1) <= TOLERANCE, (hand["time constant"], tail)

    # a hand line twice too large must not pass
    factors = settling.gate_factors
    monkeypatch.setattr(settling, "gate_factors",
                        lambda inversion: tuple(2 * value for value in factors(inversion)))
    doubled = settling.settling(kit, design, models, 27.0, simulated["start"])
    assert doubled["to 5 %"] > (1 + TOLERANCE) * simulated["to 5 %"]


LINE_TOLERANCE = 0.15


@pytest.mark.parametrize("kit_name", [
    "sky130",
    pytest.param("sg13g2", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="4.63 pF by hand against 3.51 pF simulated, 32 % high: the PSP card gives "
               "the unit 0.7 to 0.8 of the gate capacitance of the oxide cox")),
])
def test_line_capacitance_agrees_with_simulation(kit_name, typical, simulated_line):
    kit, design, models = typical(kit_name)
    hand = settling.line_capacitance(kit, design, models, 27.0)
    assert abs(hand / simulated_line(kit_name) - 1) <= LINE_TOLERANCE, \
        (hand, simulated_line(kit_name))


# the SG13G2 misses above may not grow past the figures they print

def test_sg13g2_settling_miss_stays_at_its_recorded_figure(typical, simulated_loop):
    kit, design, models = typical("sg13g2")
    simulated = simulated_loop("sg13g2")
    hand = settling.settling(kit, design, models, 27.0, simulated["start"])
    for key, recorded in (("to 5 %", 35.5), ("to 1 %", 36.5)):
        miss = abs(hand[key] / simulated[key] - 1)
        assert round(100 * miss, 1) <= recorded, (key, hand[key], simulated[key])


def test_sg13g2_line_miss_stays_at_its_recorded_figure(typical, simulated_line):
    kit, design, models = typical("sg13g2")
    hand = round(1e12 * settling.line_capacitance(kit, design, models, 27.0), 2)
    simulated = round(1e12 * simulated_line("sg13g2"), 2)
    assert abs(hand / simulated - 1) <= 4.63 / 3.51 - 1, (hand, simulated)


# the settled check at the end of a run

@pytest.mark.parametrize("length", [1, 4, 7])
def test_run_too_short_to_settle_fails(typical, tmp_path, length):
    # at 7 hand time constants the current still moves by 0.2 % over the last fifth
    kit, design, models = typical("sky130")
    with pytest.raises(sweep.SweepError, match="has not settled"):
        settling.transient(kit, design, models, tmp_path, 27.0, 0.5, length=length)


def test_run_of_ten_time_constants_settles(typical, tmp_path):
    kit, design, models = typical("sky130")
    found = settling.transient(kit, design, models, tmp_path, 27.0, 0.5, length=10)
    assert 0 < found["to 5 %"] < found["to 1 %"] < 0.8 * found["stop"]


def _measures(final, late):
    values = {name: (index + 1) * 1e-6 for index, name in enumerate(settling.MEASURES)}
    values.update(final=final, late=late, start=0.5 * final, peak=final)
    return "".join(f"settling {name} {values[name]!r}\n" for name in settling.MEASURES)


@pytest.mark.parametrize("late,settled", [
    (1.00099, True), (0.99901, True), (1.00101, False), (0.99899, False),
])
def test_settled_check_at_its_limit(typical, tmp_path, monkeypatch, late, settled):
    kit, design, models = typical("sky130")
    monkeypatch.setattr(sweep, "run_deck", lambda *args: _measures(4.2e-8, late * 4.2e-8))
    if settled:
        settling.transient(kit, design, models, tmp_path, 27.0, 0.5)
    else:
        with pytest.raises(sweep.SweepError, match="has not settled"):
            settling.transient(kit, design, models, tmp_path, 27.0, 0.5)


@pytest.mark.parametrize("final", [0.0, -4.2e-8])
def test_run_that_ends_without_a_current_fails(typical, tmp_path, monkeypatch, final):
    kit, design, models = typical("sky130")
    monkeypatch.setattr(sweep, "run_deck", lambda *args: _measures(final, final))
    with pytest.raises(sweep.SweepError, match="has not settled"):
        settling.transient(kit, design, models, tmp_path, 27.0, 0.5)


@pytest.mark.parametrize("admittance", ["-1.2e-09", "0"])
def test_line_without_a_capacitance_fails(typical, tmp_path, monkeypatch, admittance):
    kit, design, models = typical("sky130")
    monkeypatch.setattr(sweep, "run_deck", lambda *args: (
        f"settling current 4.2e-07\nsettling admittance {admittance}\n"))
    with pytest.raises(sweep.SweepError, match="not a capacitance"):
        settling.simulated_line(kit, design, models, tmp_path)


# hand model

@pytest.mark.parametrize("handover,inside", [
    (0.95, (True, False)),
    (0.949, (False, False)),
    (0.97, (True, False)),
    (0.99, (True, True)),
    (0.989, (True, False)),
])
def test_handover_inside_a_tolerance_takes_no_time(typical, handover, inside):
    kit, design, models = typical("sky130")
    found = settling.settling(kit, design, models, 27.0, handover)
    for key, expected in zip(("to 5 %", "to 1 %"), inside):
        assert (found[key] == 0.0) == expected, key
        assert found[key] >= 0.0


@pytest.mark.parametrize("first,second", [(0.3, 0.7), (0.7, 0.3), (0.5, 0.95), (0.95, 0.5)])
def test_later_handover_never_settles_slower(typical, first, second):
    kit, design, models = typical("sky130")
    found = {fraction: settling.settling(kit, design, models, 27.0, fraction)
             for fraction in (first, second)}
    early, late = found[min(first, second)], found[max(first, second)]
    assert late["to 5 %"] <= early["to 5 %"]
    assert late["to 1 %"] < early["to 1 %"]


@pytest.mark.parametrize("handover", [0.0, 1.0, -0.2, 1.2, math.nan, None, "half"])
def test_handover_outside_the_open_interval_fails(typical, handover):
    kit, design, models = typical("sky130")
    with pytest.raises(DesignError, match="hand-over"):
        settling.settling(kit, design, models, 27.0, handover)


def test_handover_at_the_zero_current_state_stalls(typical):
    kit, design, models = typical("sky130")
    with pytest.raises(DesignError, match="stalls"):
        settling.settling(kit, design, models, 27.0, 1e-6)


def test_time_constant_and_line(typical):
    kit, design, models = typical("sky130")
    found = settling.settling(kit, design, models, 27.0, 0.5)
    assert found["time constant"] == pytest.approx(
        found["line capacitance"] / found["restoring conductance"])
    assert settling.dummies(kit, design) == (4, 1.0)

    # strong inversion bounds the line: 2/3 of every unit's gate and all of each dummy's
    cox = kit.device(design.unit.role).cox
    units = design.reference_units + settling.output_units(design)
    assert units == 18
    strong = cox * design.unit.l * (2 / 3 * units * design.unit.w + 4 * 1.0)
    assert 0.6 * strong < found["line capacitance"] < strong


def test_line_counts_the_dummies(typical):
    kit, design, models = typical("sky130")
    final = settling.final_unit_current(design, models, 27.0)
    drawn = settling._line(kit, design, models, 27.0, (4, 1.0))(final)
    bare = settling._line(kit, design, models, 27.0, (0, 1.0))(final)
    inversion = models.mos[design.unit.key].inversion(final, 27.0)
    dummy = 4 * kit.device(design.unit.role).cox * 1.0 * design.unit.l
    assert drawn - bare == pytest.approx(dummy * settling.gate_factors(inversion)[2],
                                         rel=1e-9, abs=0)
    assert settling.line_capacitance(kit, design, models, 27.0) \
        == pytest.approx(drawn, rel=1e-9, abs=0)


def test_gate_factors_reach_strong_inversion():
    saturated, diode, linear = settling.gate_factors(1e8)
    assert (saturated, diode, linear) == pytest.approx((2 / 3, 2 / 5, 1.0), rel=1e-3)
    low = settling.gate_factors(1.0)
    assert 0 < low[1] < low[0] < low[2] < 1


def test_kit_without_a_drawn_mirror_counts_two_dummies():
    _, design = _design("sg13g2")
    undrawn = replace(load("sg13g2"), rules={})
    assert settling.dummies(undrawn, design) == (2, design.unit.w / 2)


# hand-over for the start-up budget

def test_handover_meets_the_budget_exactly(typical):
    kit, design, models = typical("sky130")
    handover = settling.handover_for(kit, design, models, 27.0, 10e-6)
    assert 0.8 < handover < 0.99
    assert settling.settling(kit, design, models, 27.0, handover)["to 1 %"] \
        == pytest.approx(10e-6, rel=2e-3)

    # just past the budget the hand-over must rise, and just inside it may fall
    assert settling.handover_for(kit, design, models, 27.0, 9.9e-6) > handover
    assert settling.handover_for(kit, design, models, 27.0, 10.1e-6) < handover


def test_handover_for_a_short_budget(typical):
    # budgets far under the loop's time constant of about 4 us, the first inside one step
    kit, design, models = typical("sky130")
    budgets = (1e-6, 0.1e-6, 1e-9)
    found = [settling.handover_for(kit, design, models, 27.0, budget) for budget in budgets]
    assert settling.handover_for(kit, design, models, 27.0, 10e-6) < found[0] < found[1] \
        < found[2] < 0.99
    for budget, handover in zip(budgets, found):
        taken = settling.settling(kit, design, models, 27.0, handover)["to 1 %"]
        assert taken == pytest.approx(budget, rel=2e-3, abs=0), (budget, handover)


def test_handover_for_a_long_budget_is_the_lowest(typical):
    kit, design, models = typical("sky130")
    assert settling.handover_for(kit, design, models, 27.0, 1e-3) == 0.1


@pytest.mark.parametrize("budget", [0.0, -1e-6, math.nan, math.inf, "ten", None])
def test_budget_that_is_no_time_fails(typical, budget):
    kit, design, models = typical("sky130")
    with pytest.raises(DesignError, match="budget"):
        settling.handover_for(kit, design, models, 27.0, budget)


class _SameModels:
    """Fits that give the tt models at every corner."""

    def __init__(self, models):
        self.typical = models
        self.asked = []

    def models(self, process, res, cap, resistor):
        self.asked.append((process, res, cap, resistor))
        return self.typical


LIMITS = {"corner": [
    {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8},
    {"name": "ss_cold", "process": "ss", "temp": -40, "vdd": 1.8, "res": "high", "cap": "high"},
]}


def test_corner_table_has_every_corner_and_handover(typical):
    kit, design, models = typical("sky130")
    fits = _SameModels(models)
    rows = settling.corner_table(kit, fits, design, LIMITS, budget=10e-6)
    assert [row.corner.name for row in rows] == ["tt", "ss_cold"]
    assert fits.asked == [("tt", "typ", "typ", design.resistor),
                          ("ss", "high", "high", design.resistor)]
    for row in rows:
        assert list(row.figures) == [0.5, 0.95]
        expected = settling.settling(kit, design, models, row.corner.temp, 0.95)
        assert row.figures[0.95]["to 1 %"] == pytest.approx(expected["to 1 %"])
        assert row.figures[0.5]["to 1 %"] > row.figures[0.95]["to 1 %"]
        assert row.handover == pytest.approx(
            settling.handover_for(kit, design, models, row.corner.temp, 10e-6))

    # the cold loop is the faster one here, so tt needs the later hand-over
    assert rows[1].figures[0.5]["to 1 %"] < rows[0].figures[0.5]["to 1 %"]
    assert settling.required_handover(rows) == ("tt", rows[0].handover)


def test_corner_table_without_a_budget_or_a_tt_corner_fails(typical):
    kit, design, models = typical("sky130")
    with pytest.raises(TypeError):
        settling.corner_table(kit, _SameModels(models), design, LIMITS)
    with pytest.raises(SizingError, match="tt corner"):
        settling.corner_table(kit, _SameModels(models), design,
                              {"corner": LIMITS["corner"][1:]}, budget=10e-6)


def _row(name, handover):
    return settling.CornerSettling(Corner(name, "tt", 27.0, 1.8, "typ", "typ"), {},
                                   handover)


@pytest.mark.parametrize("rows,expected", [
    ([_row("tt", 0.898), _row("ff_hot", 0.951)], ("ff_hot", 0.951)),
    ([_row("ff_hot", 0.951), _row("tt", 0.898)], ("ff_hot", 0.951)),
    ([_row("ss_cold", 0.816), _row("tt", 0.898)], ("tt", 0.898)),
])
def test_required_handover_is_the_latest_in_either_order(rows, expected):
    assert settling.required_handover(rows) == expected


def test_required_handover_of_no_corner_fails():
    with pytest.raises(SizingError):
        settling.required_handover([])


# measurements read from ngspice

GOOD = "".join(f"settling {name} {index + 1}.5e-06\n"
               for index, name in enumerate(settling.MEASURES))


def test_measurements_are_read():
    found = settling.read_measures("Note: some line\n" + GOOD)
    assert found["to5"] == pytest.approx(5.5e-6)
    assert list(found) == list(settling.MEASURES)


@pytest.mark.parametrize("text", [
    GOOD.replace("settling to5 5.5e-06\n", ""),
    GOOD.replace("settling to5 5.5e-06", "settling to5"),
    GOOD.replace("settling to5 5.5e-06", "settling to5 5.5e-0x"),
    GOOD.replace("settling to1 6.5e-06", "settling to1 nan"),
    GOOD.replace("settling final", "settling fnial"),
    "",
])
def test_missing_or_garbled_measurement_fails(text):
    with pytest.raises(sweep.SweepError):
        settling.read_measures(text)
