import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hawkwake.kit import load
from hawkwake.sizing import fit, leakage, sweep
from hawkwake.sizing.sweep import LEAK_FIELDS, LeakPoint

ROOT = Path(__file__).parent.parent


def _inputs(kit_name):
    with open(ROOT / "design" / kit_name / "sizing.toml", "rb") as handle:
        return tomllib.load(handle)


def _point(temp, current, role="nmos", process="tt", vds=0.39):
    return LeakPoint(role, process, 0.3, 2.0, 2, vds, temp, current)


# fit

@pytest.mark.parametrize("cold,hot", [(2e-12, 3e-9), (3e-9, 2e-12)])
@pytest.mark.parametrize("reverse", [False, True])
def test_fit_returns_each_swept_value_at_its_own_temperature(cold, hot, reverse):
    points = [_point(-40.0, cold), _point(125.0, hot)]
    (model,) = leakage.fit_leak(points[::-1] if reverse else points).values()
    assert float(model.current(-40.0)) == pytest.approx(cold, rel=1e-12, abs=0)
    assert float(model.current(125.0)) == pytest.approx(hot, rel=1e-12, abs=0)
    assert float(model.current(42.5)) == pytest.approx(math.sqrt(cold * hot), rel=1e-9, abs=0)
    assert model.current(np.array([125.0, -40.0])) == pytest.approx([hot, cold], rel=1e-12,
                                                                    abs=0)


@pytest.mark.parametrize("temp", [-40.1, 125.1, float("nan"), np.array([27.0, 126.0])])
def test_fit_refuses_temperatures_outside_the_sweep(temp):
    (model,) = leakage.fit_leak([_point(-40.0, 1e-12), _point(125.0, 1e-9)]).values()
    with pytest.raises(fit.FitError, match="outside the swept"):
        model.current(temp)


def test_fit_keeps_processes_and_voltages_apart():
    points = [_point(27.0, 1e-10), _point(125.0, 1e-9), _point(27.0, 4e-10, process="ff"),
              _point(125.0, 4e-9, process="ff"), _point(27.0, 2e-10, vds=0.8),
              _point(125.0, 2e-9, vds=0.8)]
    fitted = leakage.fit_leak(points)
    assert len(fitted) == 3
    assert float(fitted[("nmos", "ff", 0.3, 2.0, 2, 0.39)].current(125.0)) \
        == pytest.approx(4e-9, rel=1e-12, abs=0)
    assert float(fitted[("nmos", "tt", 0.3, 2.0, 2, 0.8)].current(27.0)) \
        == pytest.approx(2e-10, rel=1e-12, abs=0)


@pytest.mark.parametrize("points,message", [
    pytest.param([_point(27.0, 1e-10), _point(125.0, 0.0)], "no leakage", id="zero"),
    pytest.param([_point(27.0, 1e-10), _point(125.0, -1e-9)], "no leakage", id="negative"),
    pytest.param([_point(27.0, 1e-10), _point(125.0, math.nan)], "no leakage", id="nan"),
    pytest.param([_point(27.0, 1e-10), _point(125.0, math.inf)], "no leakage", id="inf"),
    pytest.param([_point(27.0, math.inf), _point(125.0, 1e-9)], "no leakage", id="cold_inf"),
    pytest.param([_point(27.0, 1e-10), _point(27.0, 2e-10)], "two points at one temperature",
                 id="one_temperature"),
])
def test_fit_refuses_bad_points(points, message):
    with pytest.raises(fit.FitError, match=message):
        leakage.fit_leak(points)


# reader

def test_points_read_back(tmp_path):
    points = [_point(-40.0, 2.5e-13), _point(125.0, 1.09e-9)]
    leakage.write_leak(points, tmp_path / "leak.csv", "test_points_read_back")
    assert leakage.read_leak(tmp_path / "leak.csv") == points


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no sweep file"):
        leakage.read_leak(tmp_path / "leak.csv")
    header = ",".join(LEAK_FIELDS)
    cases = {
        "empty.csv": ("", "header"),
        "column.csv": (header.replace(",current", "") + "\nnmos,tt,0.3,2,2,0.39,125\n", "header"),
        "short.csv": (f"{header}\nnmos,tt,0.3,2,2,0.39,125\n", "fields"),
        "text.csv": (f"{header}\nnmos,tt,0.3,2,2,0.39,125,1.1 nA\n", "not a number"),
        "stack.csv": (f"{header}\nnmos,tt,0.3,2,two,0.39,125,1.1e-9\n", "not a number"),
        "points.csv": (f"{header}\n", "no points"),
    }
    for name, (text, message) in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(sweep.SweepError, match=message):
            leakage.read_leak(tmp_path / name)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    kit = load("sky130")

    def short_table(kit, folder, name, text, timeout=600):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "sweep.dat").write_text("temp-sweep i(vf0_0)\n125 -1e-11\n")
        return ""

    monkeypatch.setattr(sweep, "run_deck", short_table)
    with pytest.raises(sweep.SweepError, match="columns"):
        leakage.leak(kit, "nmos", "tt", [(0.42, 2.0, 1)], [0.4, 1.1], [125.0], tmp_path)

    monkeypatch.setattr(sweep, "run_deck",
                        lambda *args, **kwargs: "early = 3.9e-01\nlate = nan(ind)\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        leakage.leak_transient(kit, "nmos", "tt", (0.42, 2.0, 1), 0.4, 125.0, tmp_path)
    for figure in ("nan", "inf"):
        monkeypatch.setattr(sweep, "run_deck",
                            lambda *args, **kwargs: f"early = 3.9e-01\nlate = {figure}\n")
        with pytest.raises(sweep.SweepError, match="not a finite figure"):
            leakage.leak_transient(kit, "nmos", "tt", (0.42, 2.0, 1), 0.4, 125.0, tmp_path)
    monkeypatch.setattr(sweep, "run_deck", lambda *args, **kwargs: "empty = failed\n")
    with pytest.raises(sweep.SweepError, match="not a number"):
        leakage.discharge_transient(kit, "nmos", "ss", (0.42, 2.0, 1), -40.0, 550e-15, 0.4,
                                    tmp_path)
    monkeypatch.setattr(sweep, "run_deck", lambda *args, **kwargs: "no measurements\n")
    with pytest.raises(sweep.SweepError, match="no measurement"):
        leakage.discharge_transient(kit, "nmos", "ss", (0.42, 2.0, 1), -40.0, 550e-15, 0.4,
                                    tmp_path)


# choice

@pytest.mark.parametrize("kind,inside,past", [
    ("switch", 0.4999e-6, 0.5001e-6),
    ("injector", 1.0001e-6, 0.9999e-6),
])
def test_bounds(kind, inside, past):
    bound = 0.5e-6 if kind == "switch" else 1e-6
    assert leakage.holds(kind, inside, bound)
    assert not leakage.holds(kind, past, bound)
    assert not leakage.holds(kind, math.nan, bound)
    assert not leakage.holds(kind, math.inf, bound)


def test_unknown_bound_fails():
    with pytest.raises(leakage.LeakageError):
        leakage.holds("comparator", 1.0, 1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_is_the_least_leakage_that_holds(reverse):
    rows = [{"form": "a", "ff": 4e-9, "holds": True}, {"form": "b", "ff": 2e-12, "holds": True},
            {"form": "c", "ff": 1e-12, "holds": False}]
    assert leakage.choose(rows[::-1] if reverse else rows, "switch")["form"] == "b"
    with pytest.raises(leakage.LeakageError, match="no switch form holds"):
        leakage.choose([row for row in rows if not row["holds"]], "switch")


def test_discharge_of_a_resistor_is_r_c_ln():
    volts = tuple(np.arange(0, 0.5001, 1e-3))
    curve = leakage.OnCurve("nmos", "ss", 0.3, 2.0, 1, -40.0, 1.2, volts,
                            tuple(v / 30e3 for v in volts))
    assert curve.ohms() == pytest.approx(30e3)
    assert curve.discharge(550e-15, 0.4) == pytest.approx(30e3 * 550e-15 * math.log(400),
                                                          rel=1e-4, abs=0)
    with pytest.raises(leakage.LeakageError):
        curve.discharge(550e-15, 0.6)
    open_curve = leakage.OnCurve("nmos", "ss", 0.3, 2.0, 1, -40.0, 1.2, volts, (0.0,) * len(volts))
    with pytest.raises(leakage.LeakageError, match="does not conduct"):
        open_curve.discharge(550e-15, 0.4)


# inputs

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_chosen_forms_are_drawable(kit_name):
    kit = load(kit_name)
    settings = _inputs(kit_name)["design"]["leakage"]
    for name in ("switch", "injector"):
        (role, w, l, stack), vds = leakage._chosen(settings, name)
        device = kit.device(role)
        assert device.w_min <= w <= device.w_max and device.l_min <= l <= device.l_max
        assert stack >= 1 and 0 < vds < kit.vdd
        assert [role, w, l, stack] in settings[f"{name}_forms"]


def test_chosen_entry_with_an_unknown_key_fails():
    table = {"switch": {"role": "nmos", "w": 0.3, "l": 2.0, "stack": 2, "vds": 0.39,
                        "segments": 2}}
    with pytest.raises(leakage.LeakageError, match="unknown keys segments"):
        leakage._chosen(table, "switch")
    with pytest.raises(leakage.LeakageError, match="has no 'vds'"):
        leakage._chosen({"switch": {"role": "nmos", "w": 0.3, "l": 2.0, "stack": 2}}, "switch")


# simulations

@pytest.mark.parametrize("kit_name,w", [("sky130", 0.42), ("sg13g2", 0.3)])
def test_stack_of_two_leaks_less_than_one_device(kit_name, w, tmp_path):
    kit = load(kit_name)
    vds = _inputs(kit_name)["design"]["leakage"]["switch"]["vds"]
    points = leakage.leak(kit, "nmos", "tt", [(w, 2.0, 1), (w, 2.0, 2)], [vds], [125.0], tmp_path)
    fitted = leakage.fit_leak(points)
    one = float(fitted[("nmos", "tt", w, 2.0, 1, vds)].current(125.0))
    two = float(fitted[("nmos", "tt", w, 2.0, 2, vds)].current(125.0))
    assert 0 < two < one


def test_leakage_matches_a_discharge_transient(tmp_path):
    # the chosen switch at tt and 125 C, within 10 %
    kit = load("sg13g2")
    entry = _inputs("sg13g2")["design"]["leakage"]["switch"]
    role, form, vds = entry["role"], (entry["w"], entry["l"], entry["stack"]), entry["vds"]
    points = leakage.leak(kit, role, "tt", [form], [vds], [115.0, 125.0], tmp_path / "dc")
    predicted = float(leakage.fit_leak(points)[(role, "tt", *form, vds)].current(125.0))

    # the capacitor and the window give a drop of a few percent of vds
    farads, stop = 1e-12, 20e-3
    measured, early, late = leakage.leak_transient(kit, role, "tt", form, vds, 125.0,
                                                   tmp_path / "tran", farads=farads, stop=stop,
                                                   first=stop / 10)
    assert 0.005 < (early - late) / vds < 0.2
    assert measured == pytest.approx(predicted, rel=0.10, abs=0)


def test_discharge_matches_a_transient(tmp_path):
    # the chosen switch at ss and -40 C with the gate at 0.9 vdd, within 10 %
    kit = load("sg13g2")
    entry = _inputs("sg13g2")["design"]["leakage"]["switch"]
    role, form = entry["role"], (entry["w"], entry["l"], entry["stack"])
    gate, start, farads = 0.9 * kit.vdd, 0.447, 638e-15
    (curve,) = leakage.on_state(kit, role, "ss", [form], -40.0, 0.5, tmp_path / "dc", gate=gate)
    predicted = curve.discharge(farads, start)
    measured = leakage.discharge_transient(kit, role, "ss", form, -40.0, farads, start,
                                           tmp_path / "tran", gate=gate)
    assert measured == pytest.approx(predicted, rel=0.10, abs=0)
