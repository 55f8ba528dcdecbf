import math
from pathlib import Path

import pytest

from hawkwake.kit import load
from hawkwake.sizing import delaybench as bench
from hawkwake.sizing.inputs import SizingError, read_toml

ROOT = Path(__file__).parent.parent

OUTPUT = {
    "td": "td                  =  3.380269e-07 targ=  5.030164e-06 trig=  4.692137e-06",
    "crossing": "crossing            =   4.69214e-06",
    "low": "low                 =  1.595078e-08 at=  1.487200e-10",
    "high": "high                =  1.800118e+00 at=  6.837923e-06",
}


def output(**changed):
    lines = dict(OUTPUT, **changed)
    return "Circuit: comparator delay\n" + "\n".join(line for line in lines.values() if line) + "\n"


# reading a run

def test_reader_takes_all_four_measurements():
    measured = bench.read(output(), 1.8)
    assert measured.t_d == pytest.approx(3.380269e-07)
    assert measured.crossing == pytest.approx(4.69214e-06)


@pytest.mark.parametrize("name", sorted(OUTPUT))
def test_reader_fails_on_a_missing_measurement(name):
    with pytest.raises(bench.BenchError, match=f"no {name}"):
        bench.read(output(**{name: ""}), 1.8)


@pytest.mark.parametrize("line", [
    "td                  =  failed",
    "td                  =  3.38e-07us",
    "td                  =  nan",
    "td                  =  -3.38e-07",
    "td                  =  0",
])
def test_reader_fails_on_a_garbled_delay(line):
    with pytest.raises(bench.BenchError):
        bench.read(output(td=line), 1.8)


def test_reader_fails_on_a_repeated_measurement():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read(output() + OUTPUT["td"] + "\n", 1.8)


def test_reader_bounds_the_output_swing():
    assert bench.read(output(low="low = 0.179"), 1.8)
    with pytest.raises(bench.BenchError, match="before the crossing"):
        bench.read(output(low="low = 0.181"), 1.8)
    assert bench.read(output(high="high = 1.621"), 1.8)
    with pytest.raises(bench.BenchError, match="reaches only"):
        bench.read(output(high="high = 1.619"), 1.8)


# picking rows and holding bounds

def row(process, temp, simulated, predicted):
    measured = bench.Measured(simulated, 4.7e-6, 0.0, 1.8)
    return bench.Row(bench.Condition(process, temp, 1.8), 5e-8, 0.4, 5.5e-13, measured,
                     predicted, predicted, 0.0)


def test_growth_takes_the_coldest_and_hottest_in_either_order():
    rows = [row("tt", 27.0, 0.39e-6, 0.43e-6), row("tt", 125.0, 0.70e-6, 0.77e-6),
            row("ss", 150.0, 9e-6, 9e-6), row("tt", -40.0, 0.30e-6, 0.36e-6)]
    for ordered in (rows, rows[::-1]):
        simulated, predicted = bench.growth(ordered)
        assert simulated == pytest.approx(0.40e-6)
        assert predicted == pytest.approx(0.41e-6)


def test_growth_needs_two_temperatures():
    with pytest.raises(bench.BenchError):
        bench.growth([row("tt", 27.0, 0.39e-6, 0.43e-6), row("ss", -40.0, 0.3e-6, 0.3e-6)])
    with pytest.raises(bench.BenchError):
        bench.growth([row("tt", 27.0, 0.39e-6, 0.43e-6), row("tt", 27.0, 0.4e-6, 0.4e-6)])


def test_worst_picks_the_largest_error_in_either_order():
    rows = [row("tt", 27.0, 1e-6, 1.1e-6), row("ss", -40.0, 1e-6, 0.85e-6),
            row("ff", 125.0, 1e-6, 1.05e-6)]
    for ordered in (rows, rows[::-1]):
        assert bench.worst(ordered).condition.process == "ss"
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_bounds_just_inside_and_just_past():
    assert bench.point_holds(row("tt", 27.0, 1e-6, 1.199e-6))
    assert not bench.point_holds(row("tt", 27.0, 1e-6, 1.201e-6))
    assert bench.point_holds(row("tt", 27.0, 1e-6, 0.801e-6))
    assert not bench.point_holds(row("tt", 27.0, 1e-6, 0.799e-6))
    assert not bench.point_holds(row("tt", 27.0, 1e-6, math.nan))
    assert bench.growth_holds(0.4e-6, 0.5196e-6)
    assert not bench.growth_holds(0.4e-6, 0.5204e-6)
    assert not bench.growth_holds(0.4e-6, 0.2796e-6)
    assert not bench.growth_holds(-0.1e-6, -0.1e-6)
    assert not bench.growth_holds(math.nan, 0.4e-6)


def test_conditions_follow_the_locked_limits():
    kit = load("sky130")
    limits = read_toml(ROOT / "signoff" / "wakeosc_sky130.limits.toml", "limits file")
    chosen = bench.conditions(kit, limits)
    assert [(c.process, c.temp) for c in chosen] == [
        ("tt", -40.0), ("tt", 27.0), ("tt", 125.0), ("ss", -40.0), ("ff", 125.0)]
    assert (chosen[3].res, chosen[3].cap) == ("high", "high")


def test_a_broken_sizes_file_fails(tmp_path):
    folder = tmp_path / "design" / "sky130"
    folder.mkdir(parents=True)
    (folder / "sizing.toml").write_text((ROOT / "design" / "sky130" / "sizing.toml").read_text())
    text = (ROOT / "design" / "sky130" / "sizes.toml").read_text()
    (folder / "sizes.toml").write_text(text.replace("[cell.timing_cap]", "[cell.timing_cup]"))
    with pytest.raises(bench.BenchError, match="timing_cap"):
        bench.committed_design("sky130", tmp_path)
    with pytest.raises(SizingError):
        bench.committed_design("sg13g2", tmp_path)


# the model against the transient

MISS = ("sky130 ss, -40 C: design.delay() gives 0.430 us against 0.356 us in the transient "
        "(+21 %) after three attempts; the model has no output conductance of the mirror "
        "load, which lifts the comparator output from below its balance point")

# the miss at sky130 ss, -40 C as signoff/pending prints it, in whole percent
RECORDED_MISS = 22


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """Fresh fits of the committed sizes, swept once per kit."""
    found = {}

    def get(kit_name, chosen):
        if kit_name not in found:
            kit = load(kit_name)
            inputs = read_toml(ROOT / "design" / kit_name / "sizing.toml", "sizing inputs")
            design = bench.committed_design(kit_name, ROOT)
            folder = tmp_path_factory.mktemp(f"sweeps_{kit_name}")
            found[kit_name] = (kit, design,
                               bench.fresh_fits(kit, inputs, design, chosen, folder))
        return found[kit_name]
    return get


def chosen_conditions(kit_name):
    kit = load(kit_name)
    typical = bench.Condition("tt", 27.0, kit.vdd)
    if kit_name == "sky130":
        return [typical, bench.Condition("ss", -40.0, kit.vdd, "high", "high")]
    return [typical]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_delay_model_against_the_transient_at_tt(kit_name, swept, tmp_path):
    kit, design, fits = swept(kit_name, chosen_conditions(kit_name))
    typical = chosen_conditions(kit_name)[0]
    committed = read_toml(ROOT / "design" / kit_name / "sizes.toml", "sizes file")
    (result,) = bench.compare(kit, design, fits, [typical], tmp_path)
    assert result.unit == pytest.approx(committed["operating_point"]["unit_current"], rel=0.005)
    assert result.vth == pytest.approx(committed["operating_point"]["vth"], rel=0.005)
    assert result.measured.crossing > committed["operating_point"]["c_farad"] \
        * result.vth / result.unit
    assert bench.point_holds(result), f"{result.error:+.1%}"


@pytest.fixture(scope="module")
def ss_cold(swept, tmp_path_factory):
    """The sky130 row at ss and -40 C, run once."""
    kit, design, fits = swept("sky130", chosen_conditions("sky130"))
    (result,) = bench.compare(kit, design, fits, chosen_conditions("sky130")[1:],
                              tmp_path_factory.mktemp("ss_cold"))
    return result


@pytest.mark.xfail(strict=True, reason=MISS)
def test_delay_model_against_the_transient_at_sky130_ss_cold(ss_cold):
    assert bench.point_holds(ss_cold), f"{ss_cold.error:+.1%}"


def test_delay_miss_at_sky130_ss_cold_stays_at_its_recorded_figure(ss_cold):
    assert ss_cold.condition == chosen_conditions("sky130")[1]
    assert round(100 * abs(ss_cold.error)) <= RECORDED_MISS, f"{ss_cold.error:+.1%}"
