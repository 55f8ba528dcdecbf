import dataclasses
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hawkwake.kit import KitError, load
from hawkwake.sizing import gatecharge, sweep
from hawkwake.sizing.design import Part
from hawkwake.sizing.fit import FitError
from hawkwake.sizing.sweep import GATE_FIELDS, GatePoint, SweepError

ROOT = Path(__file__).resolve().parent.parent

# the comparator of design/sky130/sizing.toml and of design/sg13g2/sizing.toml
SKY130 = (Part("pmos_low_vt", 2.0, 16.0), Part("nmos", 4.0, 1.0), 150e-9)
SG13G2 = (Part("pmos", 4.0, 2.0), Part("nmos", 0.5, 10.0), 100e-9)


def at(points, temp, vref):
    found = [point.charge for point in points if point.temp == temp and point.vref == vref]
    assert len(found) == 1
    return found[0]


def row(vref, temp, charge, tail=150e-9, process="tt"):
    pair, mirror, _ = SKY130
    return GatePoint(process, pair.role, pair.w, pair.l, pair.segments, pair.fingers,
                     mirror.role, mirror.w, mirror.l, mirror.segments, mirror.fingers,
                     tail, temp, vref, charge)


@pytest.fixture(scope="module")
def sky130_sweep(tmp_path_factory):
    pair, mirror, tail = SKY130
    return gatecharge.charges(load("sky130"), pair, mirror, "tt", tail, [0.3, 0.4, 0.5],
                              [-40, 27, 125], tmp_path_factory.mktemp("gate_sky130"))


# second analysis: the charge through a source that ramps the gate

def test_sky130_dc_sweep_agrees_with_the_ramp(sky130_sweep, tmp_path):
    # 10 %: a lost factor of 2 or a wrong sign falls far outside
    pair, mirror, tail = SKY130
    ramped = gatecharge.ramp(load("sky130"), pair, mirror, "tt", tail, 0.40, 27, tmp_path)
    swept = at(sky130_sweep, 27, 0.4)
    assert ramped > 0
    assert abs(swept / ramped - 1) <= 0.10, (swept, ramped)


def test_sg13g2_ac_integral_agrees_with_the_ramp(tmp_path):
    pair, mirror, tail = SG13G2
    kit = load("sg13g2")
    sizes = tomllib.loads((ROOT / "design" / "sg13g2" / "sizes.toml").read_text())
    vth = sizes["operating_point"]["vth"]
    swept = gatecharge.charges(kit, pair, mirror, "tt", tail, [vth], [27], tmp_path / "sweep")
    ramped = gatecharge.ramp(kit, pair, mirror, "tt", tail, vth, 27, tmp_path / "ramp")
    assert ramped > 0
    assert abs(swept[0].charge / ramped - 1) <= 0.10, (swept[0].charge, ramped)
    assert swept[0].charge < kit.device(pair.role).cox * pair.w * pair.l * vth


def test_sky130_charge_and_capacitance_methods_agree(sky130_sweep, tmp_path):
    pair, mirror, tail = SKY130
    found = gatecharge.charges(load("sky130"), pair, mirror, "tt", tail, [0.4], [27], tmp_path,
                               method="capacitance")
    assert abs(found[0].charge / at(sky130_sweep, 27, 0.4) - 1) <= 0.02


def test_charge_lies_below_the_whole_oxide(sky130_sweep):
    pair, _, _ = SKY130
    oxide = load("sky130").device(pair.role).cox * pair.w * pair.l * pair.fingers
    assert len(sky130_sweep) == 9
    for point in sky130_sweep:
        assert 0 < point.charge < oxide * point.vref, point


def test_fingers_are_summed(sky130_sweep, tmp_path):
    # two fingers at twice the tail are two copies of the one-finger stage
    pair, mirror, tail = SKY130
    doubled = gatecharge.charges(load("sky130"), dataclasses.replace(pair, fingers=2),
                                 dataclasses.replace(mirror, fingers=2), "tt", 2 * tail, [0.4],
                                 [27], tmp_path)
    assert abs(doubled[0].charge / (2 * at(sky130_sweep, 27, 0.4)) - 1) <= 0.01


def test_tail_currents_are_kept_apart(sky130_sweep, tmp_path):
    pair, mirror, tail = SKY130
    found = gatecharge.charges(load("sky130"), pair, mirror, "tt", [2 * tail, tail], [0.4], [27],
                               tmp_path)
    charges = {point.tail: point.charge for point in found}
    assert charges[tail] == pytest.approx(at(sky130_sweep, 27, 0.4), rel=1e-6, abs=0)
    assert charges[2 * tail] > 1.05 * charges[tail]


def test_series_gates_and_fingers_are_all_read():
    pair = Part("pmos_low_vt", 2.0, 16.0, segments=2, fingers=3)
    deck, count = gatecharge._charge_deck(load("sky130"), pair, SKY130[1], "tt", [150e-9],
                                          [0.4], [27.0], 0.005)
    assert count == 6
    capacitor_side = [line for line in deck.splitlines() if line.startswith("xpc")]
    assert len(capacitor_side) == 6
    assert all(" c " in line and "l=8 " in line + " " for line in capacitor_side)


# the V_C step of a sweep is never wider than asked

@pytest.mark.parametrize("vref,step,count", [
    (0.4, 0.005, 80),
    (0.4123, 0.01, 42),
    (0.4177, 0.01, 42),
    (0.003, 0.01, 1),
])
def test_step_count_rounds_up(vref, step, count):
    assert gatecharge._steps(vref, step) == count
    assert vref / count <= step * (1 + 1e-12)


def test_sweeps_never_step_wider_than_asked():
    # 41.23 steps of 10 mV, where rounding or truncating gives a wider step
    kit, (pair, mirror, tail) = load("sky130"), SKY130
    deck, _ = gatecharge._charge_deck(kit, pair, mirror, "tt", [tail], [0.4123], [27.0], 0.01)
    (increment,) = re.findall(r"^dc vc 0 \S+ (\S+)$", deck, re.M)
    assert float(increment) <= 0.01
    deck = gatecharge._capacitance_deck(kit, pair, mirror, "tt", [tail], [0.4123], [27.0], 0.01)
    voltages = [float(value) for value in re.findall(r"^alter vc dc=(\S+)$", deck, re.M)]
    assert len(voltages) == 43
    assert voltages[0] == 0 and voltages[-1] == pytest.approx(0.4123, rel=1e-9, abs=0)
    assert max(np.diff(voltages)) <= 0.01


def test_the_pair_must_be_pmos_on_an_nmos_load(tmp_path):
    with pytest.raises(SweepError):
        gatecharge.charges(load("sky130"), Part("nmos", 4.0, 1.0), SKY130[1], "tt", 150e-9,
                           [0.4], [27], tmp_path)


def test_unknown_kit_and_method_fail(tmp_path, capsys):
    with pytest.raises(KitError):
        load("nokit")
    assert gatecharge.main(["nokit", "--vref", "0.4"]) == 1
    assert "nokit" in capsys.readouterr().err
    pair, mirror, tail = SKY130
    with pytest.raises(SweepError):
        gatecharge.charges(load("sky130"), pair, mirror, "tt", tail, [0.4], [27], tmp_path,
                           method="guess")


# garbled ngspice output

def test_missing_ramp_measurement_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "run_deck", lambda *args, **kwargs: "taken = failed\n")
    pair, mirror, tail = SKY130
    with pytest.raises(SweepError):
        gatecharge.ramp(load("sky130"), pair, mirror, "tt", tail, 0.4, 27, tmp_path)
    monkeypatch.setattr(sweep, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SweepError):
        gatecharge.ramp(load("sky130"), pair, mirror, "tt", tail, 0.4, 27, tmp_path)


def capacitance_output(vref, step):
    rows = [f"gatecap 27 0 0 {index} {voltage:.9g} 5e-15"
            for index, voltage in enumerate(np.linspace(0, vref, gatecharge._steps(vref, step) + 1))]
    return "\n".join(rows) + "\n"


def test_capacitance_rows_are_integrated():
    found = gatecharge._read_capacitances(capacitance_output(0.4, 0.01), "deck", [1e-7], [0.4],
                                          [27.0], 0.01)
    assert found[(27.0, 1e-7, 0.4)] * 1e15 == pytest.approx(2.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("gatecap 27 0 0 7 ", "gatecap 27 0 0 77 "),
    lambda text: text.replace(" 5e-15\n", " $&farads\n", 1),
    lambda text: text.replace(" 5e-15\n", " nan\n", 1),
    lambda text: "\n".join(text.splitlines()[:-1]),
    lambda text: text.replace("gatecap 27 ", "gatecap 28 "),
])
def test_garbled_capacitance_output_fails(damage):
    with pytest.raises(SweepError):
        gatecharge._read_capacitances(damage(capacitance_output(0.4, 0.01)), "deck", [1e-7],
                                      [0.4], [27.0], 0.01)


def charge_table(path, stop, count):
    lines = ["v-sweep @m.xpc0_0[qg]"]
    lines += [f"{voltage:.9g} {-1e-15 * voltage:.9g}" for voltage in np.linspace(0, stop, count)]
    path.write_text("\n".join(lines) + "\n")


def test_charge_sweep_is_read_between_its_ends(tmp_path):
    charge_table(tmp_path / "gate_0_0_0.dat", 0.4, 81)
    found = gatecharge._read_charges(tmp_path, [1e-7], [0.4], [27.0], 1, 0.005)
    assert found[(27.0, 1e-7, 0.4)] * 1e15 == pytest.approx(0.4, rel=1e-9, abs=0)


@pytest.mark.parametrize("stop,count", [(0.395, 80), (0.4, 80), (0.5, 81)])
def test_charge_sweep_that_misses_vref_fails(tmp_path, stop, count):
    charge_table(tmp_path / "gate_0_0_0.dat", stop, count)
    with pytest.raises(SweepError):
        gatecharge._read_charges(tmp_path, [1e-7], [0.4], [27.0], 1, 0.005)


def test_missing_charge_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        gatecharge._read_charges(tmp_path, [1e-7], [0.4], [27.0], 1, 0.005)


# sweep file

def test_sweep_file_round_trip(tmp_path):
    points = [row(0.3, 27.0, 4e-15), row(0.5, 27.0, 6e-15)]
    sweep.write_csv(points, GATE_FIELDS, tmp_path / "gate.csv", "tests/test_gatecharge.py")
    assert gatecharge.read(tmp_path / "gate.csv") == points


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SweepError):
        gatecharge.read(tmp_path / "gate.csv")


def written(tmp_path):
    path = tmp_path / "gate.csv"
    sweep.write_csv([row(0.3, 27.0, 4e-15), row(0.5, 27.0, 6e-15)], GATE_FIELDS, path, "test")
    return path, path.read_text()


def test_sweep_file_without_a_column_fails(tmp_path):
    path, text = written(tmp_path)
    lines = text.splitlines()
    lines[1] = lines[1].replace(",charge", "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError):
        gatecharge.read(path)


@pytest.mark.parametrize("bad", ["4e-15x", "", "nan"])
def test_sweep_file_with_an_unparsable_charge_fails(tmp_path, bad):
    path, text = written(tmp_path)
    path.write_text(text.replace(",4e-15", f",{bad}"))
    with pytest.raises(SweepError):
        gatecharge.read(path)


def test_sweep_file_with_a_garbled_count_fails(tmp_path):
    path, text = written(tmp_path)
    path.write_text(text.replace(",1,1,nmos,", ",1.5,1,nmos,", 1))
    with pytest.raises(SweepError):
        gatecharge.read(path)


def test_jobs_collect_gate_points():
    points = [row(0.3, 27.0, 4e-15)]
    results = sweep.run_jobs([(lambda: points, (), {})], workers=1)
    assert results["gate"] == points and results["mos"] == []


# fit

def fitted(points):
    fits = gatecharge.fit_charges(points)
    assert len(fits) == 1
    return next(iter(fits.values()))


def grid(values, tail=150e-9):
    """values[(vref, temp)] -> rows."""
    return [row(vref, temp, charge, tail) for (vref, temp), charge in values.items()]


@pytest.mark.parametrize("low,high", [(5e-15, 9e-15), (9e-15, 5e-15)])
def test_fit_returns_each_grid_value_along_vref(low, high):
    charge = fitted(grid({(0.3, -40.0): low, (0.5, -40.0): high,
                          (0.3, 125.0): low, (0.5, 125.0): high}))
    assert charge.charge(0.3, -40.0) == low
    assert charge.charge(0.5, -40.0) == high
    assert charge.charge(0.4, 0.0) * 1e15 == pytest.approx((low + high) / 2 * 1e15, rel=1e-9, abs=0)


@pytest.mark.parametrize("low,high", [(5e-15, 9e-15), (9e-15, 5e-15)])
def test_fit_returns_each_grid_value_along_temperature(low, high):
    rows = grid({(0.3, -40.0): low, (0.5, -40.0): low, (0.3, 125.0): high, (0.5, 125.0): high})
    charge = fitted(list(reversed(rows)))
    assert charge.charge(0.5, -40.0) == low
    assert charge.charge(0.3, 125.0) == high
    values = charge.charge(np.array([0.3, 0.5]), np.array([-40.0, 125.0]))
    assert list(values) == [low, high]


SQUARE = {(0.3, -40.0): 5e-15, (0.5, -40.0): 6e-15, (0.3, 125.0): 9e-15, (0.5, 125.0): 11e-15}


@pytest.mark.parametrize("vth,temp", [
    (0.299, 27.0), (0.501, 27.0), (0.4, -40.1), (0.4, 125.1),
    (np.array([0.4, 0.51]), np.array([27.0, 27.0])),
    (0.4, float("nan")),
])
def test_fit_fails_outside_its_grid(vth, temp):
    with pytest.raises(FitError):
        fitted(grid(SQUARE)).charge(vth, temp)


def test_fit_holds_at_its_corners():
    charge = fitted(grid(SQUARE))
    assert isinstance(charge.charge(0.4, 27.0), float)
    assert charge.charge(0.3, 125.0) == 9e-15
    assert charge.charge(0.5, -40.0) == 6e-15


@pytest.mark.parametrize("low,high", [(100e-9, 200e-9), (200e-9, 100e-9)])
def test_fit_across_tail_currents(low, high):
    rows = grid(SQUARE, low) + grid({key: 2 * value for key, value in SQUARE.items()}, high)
    charge = fitted(rows)
    assert charge.charge(0.3, -40.0, low) == 5e-15
    assert charge.charge(0.3, -40.0, high) == 10e-15
    assert charge.charge(0.3, -40.0, 150e-9) * 1e15 == pytest.approx(7.5, rel=1e-9, abs=0)
    with pytest.raises(FitError):
        charge.charge(0.3, -40.0)
    with pytest.raises(FitError):
        charge.charge(0.3, -40.0, 201e-9)
    with pytest.raises(FitError):
        charge.charge(0.3, -40.0, 99e-9)


def test_fit_of_one_tail_refuses_another():
    with pytest.raises(FitError):
        fitted(grid(SQUARE, 150e-9)).charge(0.4, 27.0, 160e-9)


@pytest.mark.parametrize("rows", [
    grid(SQUARE)[:3],
    grid(SQUARE) + grid(SQUARE)[:1],
    grid({(0.3, -40.0): 5e-15, (0.3, 125.0): 9e-15}),
    grid({(0.3, 27.0): 5e-15, (0.5, 27.0): 9e-15}),
    grid(SQUARE)[:3] + [row(0.5, 125.0, math.inf)],
])
def test_fit_of_a_broken_grid_fails(rows):
    with pytest.raises(FitError):
        gatecharge.fit_charges(rows)


def test_fit_keeps_processes_apart():
    rows = grid(SQUARE) + [dataclasses.replace(point, process="ss") for point in grid(SQUARE)]
    fits = gatecharge.fit_charges(rows)
    pair, mirror, _ = SKY130
    assert set(fits) == {("tt", pair, mirror), ("ss", pair, mirror)}
