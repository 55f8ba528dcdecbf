import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from hawkwake import build
from hawkwake.kit import load
from hawkwake.sizing import report, solve
from hawkwake.sizing.design import Part

ROOT = Path(__file__).resolve().parent.parent


def result(cells):
    design = SimpleNamespace(load=Part("nmos", 5.0, 1.0), follower=Part("nmos", 5.0, 2.0, fingers=2),
                             logic_n=Part("nmos", 0.42, 0.5), logic_p=Part("pmos", 0.42, 0.5))
    injector = {"role": "nmos", "w": 0.42, "l": 5.0, "stack": 2}
    return SimpleNamespace(design=design, inputs={"design": {"leakage": {"injector": injector}},
                                                  "cells": cells})


def test_rows_take_the_design_and_the_inputs():
    text = "\n".join(report._schematic_cells(result(
        {"stage_n": {"role": "nmos", "w": 1.0, "l": 0.5, "fingers": 3}})))
    cells = tomllib.loads(text)["cell"]
    assert cells["comparator_load"] == {"primitive": "mirror", "device": "nmos", "w": 5,
                                        "l": 1, "inputs": 1, "supply": "VSS",
                                        "outputs": {"OUT": 1}}
    assert cells["follower"]["fingers"] == 2
    assert cells["startup_injector"]["stack"] == 2
    assert cells["stage_n"] == {"primitive": "devicerow", "device": "nmos", "w": 1, "l": 0.5,
                                "fingers": 3, "stack": 1}
    kit = load("sky130")
    ports = {cell.name: cell.ports for cell in build.cells(kit, cells)}
    assert ports["comparator_load"] == ["OUT", "IN", "VSS"]
    assert ports["stage_n"] == ["D", "G", "S", "VSS"]


@pytest.mark.parametrize("entry", [
    {"role": "nmos", "w": 1.0},
    {"role": "nmos", "w": 1.0, "l": 0.5, "m": 2},
    {},
])
def test_rows_refuse_missing_or_unknown_keys(entry):
    with pytest.raises(solve.SizingError, match="cells.bad"):
        report._schematic_cells(result({"bad": entry}))


def test_committed_table_holds_every_schematic_cell():
    cells = tomllib.loads((ROOT / "design" / "sky130" / "sizes.toml").read_text())["cell"]
    inputs = tomllib.loads((ROOT / "design" / "sky130" / "sizing.toml").read_text())["cells"]
    for name in ["comparator_load", "follower", "startup_injector", "logic_n", "logic_p"] + list(inputs):
        assert name in cells
