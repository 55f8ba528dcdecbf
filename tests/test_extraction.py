"""Each primitive at two sizes: its own subcircuit against Magic's extraction."""

import copy
import tomllib
from pathlib import Path

import pytest

from hawkwake import build, extraction, magicrun
from hawkwake.kit import load

CASES = Path(__file__).parent / "cases" / "extraction"


def _cases(folder=CASES):
    found = []
    for path in sorted(Path(folder).glob("*_sky130.toml")):
        with open(path, "rb") as handle:
            for name, table in tomllib.load(handle)["cell"].items():
                found.append(pytest.param("sky130", name, table, id=f"{path.stem}:{name}"))
    if not found:
        raise FileNotFoundError(f"no extraction cases in {folder}")
    return found


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def _extract(kit, name, table, tmp_path):
    cell = build.cells(kit, {name: table})[0]
    magicrun.write(kit, cell, tmp_path, labels=cell.probes)
    text = magicrun.extract(kit, name, tmp_path)
    own = extraction.parse(cell.subckt(), name)
    extracted = extraction.parse(text, name)
    widths = extraction.ext_widths((tmp_path / f"{name}.ext").read_text())
    return own, extraction.fill_widths(extracted, widths)


@pytest.mark.parametrize("kit_name,name,table", _cases())
def test_own_subcircuit_matches_extraction(kit, kit_name, name, table, tmp_path):
    own, extracted = _extract(kit, name, table, tmp_path)
    assert extraction.compare(own, extracted) == []

    # the same comparison must fail when any written value of any device is
    # 2 % off, or one finger more
    for index, device in enumerate(own):
        shorted = len(device.nets) == 4 and device.nets[0] == device.nets[2]
        for key in ("w", "l", "ad", "pd", "as", "ps"):
            if key not in device.params or (shorted and key not in ("w", "l")):
                continue
            for scale in (1.02, 0.98):
                changed = copy.deepcopy(own)
                changed[index].params[key] *= scale
                assert extraction.compare(changed, extracted), (name, key, index, scale)
        if len(device.nets) == 4:
            changed = copy.deepcopy(own)
            changed[index].params["nf"] = device.params.get("nf", 1) + 1
            assert extraction.compare(changed, extracted), (name, "nf", index)
        changed = copy.deepcopy(own)
        changed[index].params["m"] = 1.0
        assert extraction.compare(changed, extracted), (name, "m", index)


def test_missing_cases_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extraction cases"):
        _cases(tmp_path / "absent")
    (tmp_path / "other_nokit.toml").write_text('[cell.x]\nprimitive = "mirror"\n')
    with pytest.raises(FileNotFoundError, match="no extraction cases"):
        _cases(tmp_path)


EXT = """scale 1000 1 500000
device rsubckt res_a 10 10 11 11 l=1000 "VSS" "a_10_10#" 0 0 "A" 70 1,2 "B" 70 1,2
device rsubckt res_a 20 10 21 11 l=1000 "VSS" "a_20_10#" 0 0 "VSS" 140 1,2 "VSS" 0 0
"""


def test_ext_widths():
    widths = extraction.ext_widths(EXT)
    assert widths == {("res_a", ("A", "B")): [0.35], ("res_a", ("VSS", "VSS")): [0.35]}
    devices = extraction.parse(".subckt c A B VSS\nX0 B A VSS res_a l=5.16\n"
                               "X1 VSS VSS VSS res_a l=5.16\n.ends\n", "c")
    assert [dev.params["w"] for dev in extraction.fill_widths(devices, widths)] == [0.35, 0.35]


def test_missing_or_garbled_widths_fail():
    with pytest.raises(extraction.NetlistError, match="no scale line"):
        extraction.ext_widths(EXT.split("\n", 1)[1])
    with pytest.raises(extraction.NetlistError, match="not a whole number"):
        extraction.ext_widths(EXT.replace('"A" 70', '"A" 7O'))
    with pytest.raises(extraction.NetlistError, match="unexpected terminal list"):
        extraction.ext_widths(EXT.replace(' "B" 70 1,2', ""))
    widths = extraction.ext_widths(EXT)
    one = extraction.parse(".subckt c A B VSS\nX0 B A VSS res_a l=5.16\n.ends\n", "c")
    with pytest.raises(extraction.NetlistError, match="not in the netlist"):
        extraction.fill_widths(one, widths)
    other = extraction.parse(".subckt c A B VSS\nX0 B A VSS res_b l=5.16\n.ends\n", "c")
    with pytest.raises(extraction.NetlistError, match="no .ext width"):
        extraction.fill_widths(other, widths)


def test_garbled_netlist_fails():
    with pytest.raises(extraction.NetlistError, match="not a number"):
        extraction.parse(".subckt a x y\nX0 x y z z model w=1u2 l=1\n.ends\n", "a")
    with pytest.raises(extraction.NetlistError, match="no subcircuit b"):
        extraction.parse(".subckt a x y\nX0 x y z z model w=1 l=1\n.ends\n", "b")
    with pytest.raises(extraction.NetlistError, match="no devices"):
        extraction.parse(".subckt a x y\n.ends\n", "a")
    with pytest.raises(extraction.NetlistError, match="unexpected line"):
        extraction.parse(".subckt a x y\nV1 x 0 1\n.ends\n", "a")
