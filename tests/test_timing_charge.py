import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from hawkwake.kit import load
from hawkwake.sizing import design as equations
from hawkwake.sizing import fit, gatecharge, solve, sweep
from hawkwake.sizing.design import DesignError, Models, Part, Timing
from hawkwake.sizing.inputs import SizingError, corners, read_part, read_toml

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"
KITS = ("sky130", "sg13g2")


def _value(text, unit):
    found = re.match(rf"([-+\d.e]+) {unit}\b", text)
    if found is None:
        raise ValueError(f"{text!r} is not a figure in {unit}")
    return float(found.group(1))


def corner_rows(text):
    """The rows of a sizing report's corner table, as figures in SI units."""
    section = text.split("\nCorners\n-------\n", 1)[1].split("\nLeakage\n", 1)[0]
    extra = 1e-15 * float(re.search(r"where C_X is ([\d.]+) fF", section).group(1))
    rows = []
    for block in re.findall(r"^   \* - (\w+)\n((?:     - .*\n){8})", section, re.M):
        name, cells = block[0], [line[7:] for line in block[1].splitlines()]
        if name == "Corner":
            continue
        share = float(re.search(r"\(([\d.]+) %\)", cells[2]).group(1)) / 100
        rows.append({"name": name, "farads": 1e-15 * _value(cells[1], "fF"),
                     "gate": 1e-15 * _value(cells[2], "fC"), "share": share,
                     "unit": 1e-9 * _value(cells[3], "nA"),
                     "charging": 1e-9 * _value(cells[4], "nA"),
                     "vth": 1e-3 * _value(cells[5], "mV"), "t_d": 1e-6 * _value(cells[6], "us"),
                     "frequency": 1e3 * _value(cells[7], "kHz"), "extra": extra})
    return rows


def startup_rows(text):
    section = text.split("\nStart-up\n--------\n", 1)[1].split("\nArea\n", 1)[0]
    rows = {}
    for name, cells in re.findall(r"^   \* - (\w+)\n((?:     - .*\n){7})", section, re.M):
        if name != "Corner":
            cells = [line[7:] for line in cells.splitlines()]
            rows[name] = {"slew": 1e-6 * _value(cells[3], "us"),
                          "settle": 1e-6 * _value(cells[4], "us"),
                          "edge": 1e-6 * _value(cells[5], "us")}
    return rows


def predicted(row):
    charge = (row["farads"] + row["extra"]) * row["vth"] + row["gate"]
    return 1 / (2 * (charge / row["charging"] + row["t_d"]))


# the committed corner rows add up

@pytest.mark.parametrize("kit", KITS)
def test_corner_rows_give_their_frequency(kit):
    text = (ROOT / "doc" / f"sizing_{kit}.rst").read_text()
    rows = corner_rows(text)
    limits = read_toml(ROOT / "signoff" / f"wakeosc_{kit}.limits.toml", "limits")
    assert [row["name"] for row in rows] == [corner.name for corner in corners(limits)]
    for row in rows:
        assert predicted(row) == pytest.approx(row["frequency"], rel=0.01, abs=0), row["name"]
        assert row["gate"] / (row["farads"] * row["vth"]) == pytest.approx(row["share"], abs=0.001)
        assert 0 < row["charging"] <= row["unit"]


def test_a_row_with_its_gate_charge_dropped_misses():
    text = (ROOT / "doc" / "sizing_sky130.rst").read_text()
    row = corner_rows(text)[0]
    assert predicted(replace_row(row, gate=0.0)) > 1.02 * row["frequency"]
    assert predicted(replace_row(row, extra=0.0)) > 1.01 * row["frequency"]


def replace_row(row, **changes):
    return {**row, **changes}


def test_a_report_without_corner_rows_reads_none():
    assert corner_rows("\nCorners\n-------\n\nwhere C_X is 1.0 fF\n\nLeakage\n") == []
    with pytest.raises(IndexError):
        corner_rows("no table here")


@pytest.mark.parametrize("kit", KITS)
def test_first_edge_is_slew_settling_and_half_period(kit):
    text = (ROOT / "doc" / f"sizing_{kit}.rst").read_text()
    frequency = {row["name"]: row["frequency"] for row in corner_rows(text)}
    rows = startup_rows(text)
    assert sorted(rows) == sorted(frequency)
    for name, row in rows.items():
        expected = row["slew"] + row["settle"] + 1 / (2 * frequency[name])
        assert row["edge"] == pytest.approx(expected, abs=0.02e-6), name


# the sizing's gate charge against a transient of the stage

def test_sizing_gate_charge_against_a_ramp(tmp_path):
    kit = load("sky130")
    inputs = read_toml(ROOT / "design" / "sky130" / "sizing.toml", "inputs")
    devices = inputs["design"]["devices"]
    row = corner_rows((ROOT / "doc" / "sizing_sky130.rst").read_text())[0]
    assert row["name"] == "tt"
    tail = inputs["design"]["tail_units"] * row["unit"]
    taken = gatecharge.ramp(kit, read_part(devices, "pair"), read_part(devices, "load"),
                            "tt", tail, row["vth"], 27.0, tmp_path)
    assert row["gate"] == pytest.approx(taken, rel=0.1, abs=0)


# leakage in the reference and the charging current

@dataclass(frozen=True)
class Steady:
    amps: float

    def current(self, temp):
        return np.full_like(np.asarray(temp, dtype=float), self.amps)


@pytest.fixture(scope="module")
def reference_models():
    mos = fit.fit_mos(sweep.read_csv(CASES / "sky130" / "mos.csv", "mos"), 6.0)
    resistor = fit.fit_res(sweep.read_csv(CASES / "sky130" / "res.csv", "res"))
    capacitor = fit.fit_cap(sweep.read_csv(CASES / "sky130" / "cap.csv", "cap"))
    return ({(key[0], key[2], key[3], key[4]): value for key, value in mos.items()},
            next(iter(resistor.values())), next(iter(capacitor.values())))


def _reference_design():
    part = Part("nmos", 5.0, 2.0)
    return equations.Design(unit=part, m1=part, m2=part, follower=part, pair=part, load=part,
                            logic_n=part, logic_p=part, resistor="poly_res_mid",
                            strip_length=99.695, strips=48, capacitor="mim", cap_unit=5.0,
                            cap_units=8, reference_units=4, tail_units=3, starve_units=2,
                            unit_current=50e-9)


@pytest.mark.parametrize("leak", [1e-9, 5e-9])
def test_injector_leak_raises_every_unit(reference_models, leak):
    mos, resistor, _ = reference_models
    design = _reference_design()
    bare = Models(mos, resistor, None)
    leaky = Models(mos, resistor, None, Timing(injector_leak=Steady(leak)))
    i_ref, _, _ = equations.reference(design, bare, 27.0)
    unit = float(i_ref) / 4
    i_leaky, _, _ = equations.reference(design, leaky, 27.0)
    grown = (float(i_leaky) + leak) / 4 - unit
    assert 0.5 * leak / 4 < grown < 1.5 * leak / 4


def test_switch_leak_beyond_the_unit_fails(reference_models):
    mos, resistor, capacitor = reference_models
    design = _reference_design()
    models = Models(mos, resistor, capacitor, Timing(switch_leak=Steady(1e-6)))
    with pytest.raises(DesignError, match="leaks more than the charging current"):
        equations.evaluate(load("sky130"), design, models, 27.0, 1.8)


# timing inputs that are missing fail

def test_timing_settings_need_routing_and_leakage():
    inputs = read_toml(ROOT / "design" / "sky130" / "sizing.toml", "inputs")
    found = solve.timing_settings(inputs)
    assert found["switch"][0] == ("nmos", 0.42, 5.0, 1)
    without = {**inputs, "design": {key: value for key, value in inputs["design"].items()
                                    if key != "routing_cap"}}
    with pytest.raises(SizingError, match="routing_cap"):
        solve.timing_settings(without)
    without = {**inputs, "design": {key: value for key, value in inputs["design"].items()
                                    if key != "leakage"}}
    with pytest.raises(SizingError, match="leakage"):
        solve.timing_settings(without)


def test_fits_without_a_leakage_or_gate_sweep_fail():
    inputs = read_toml(ROOT / "design" / "sky130" / "sizing.toml", "inputs")
    fits = solve.Fits({}, {("r", "kit", "tt", "typ"): None}, {("mim", "tt", "typ"): None}, "mim",
                      {}, {}, solve.timing_settings(inputs))
    with pytest.raises(SizingError, match="no leakage sweep of the switch"):
        fits.models("tt", "typ", "typ", "r")
    settings = fits.timing
    leak = {(role, "tt", w, l, stack, vds): Steady(1e-12)
            for (role, w, l, stack), vds in (settings["switch"], settings["injector"])}
    fits = replace(fits, leak=leak)
    with pytest.raises(SizingError, match="no gate charge sweep"):
        fits.models("tt", "typ", "typ", "r")
