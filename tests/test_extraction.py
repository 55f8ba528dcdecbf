"""Each primitive at two sizes: its own subcircuit against Magic's extraction."""

import copy
import re
import tomllib
from pathlib import Path

import pytest

from hawkwake import build, extraction, magicrun
from hawkwake.kit import KITS, load

CASES = Path(__file__).parent / "cases" / "extraction"

# SI suffixes of a netlist that gives lengths in metres
_SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_AREAS = ("ad", "as", "a")
_VALUE = re.compile(r"(?<=\s)(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)(?=\s|$)")


def _cases(folder=CASES):
    found = []
    for path in sorted(Path(folder).glob("*_*.toml")):
        kit_name = path.stem.rsplit("_", 1)[1]
        if kit_name not in KITS:
            continue
        with open(path, "rb") as handle:
            for name, table in tomllib.load(handle)["cell"].items():
                found.append(pytest.param(kit_name, name, table, id=f"{path.stem}:{name}"))
    if not found:
        raise FileNotFoundError(f"no extraction cases in {folder}")
    return found


def in_microns(text, kit):
    """A netlist of a kit whose models take metres, with lengths in um and areas in um2.

    Parameters renamed for the kit's models are given their common names
    back, so that both kits compare alike.
    """
    if not kit.parameter_units:
        return text
    names = {new: old for old, new in kit.parameter_names.items()}

    def convert(found):
        key, number, suffix = found[1], float(found[2]), found[3].lower()
        if key.lower() in ("nf", "ng", "m", "mult"):
            if suffix:
                raise extraction.NetlistError(f"a count with a unit: {found[0]}")
            return f"{names.get(key.lower(), key)}={number:g}"
        if suffix not in _SUFFIXES:
            raise extraction.NetlistError(f"unknown unit in {found[0]}")
        scale = 1e12 if key.lower() in _AREAS else 1e6
        return f"{key}={number * _SUFFIXES[suffix] * scale:.9g}"

    return _VALUE.sub(convert, text)


@pytest.fixture(scope="module")
def kits():
    return {name: load(name) for name in KITS}


def _extract(kit, name, table, tmp_path):
    cell = build.cells(kit, {name: table})[0]
    magicrun.write(kit, cell, tmp_path, labels=cell.probes)
    text = magicrun.extract(kit, name, tmp_path)
    own = extraction.parse(in_microns(cell.subckt(), kit), name)
    extracted = extraction.parse(in_microns(text, kit), name)
    widths = extraction.ext_widths((tmp_path / f"{name}.ext").read_text())
    return own, extraction.fill_widths(extracted, widths)


@pytest.mark.parametrize("kit_name,name,table", _cases())
def test_own_subcircuit_matches_extraction(kits, kit_name, name, table, tmp_path):
    own, extracted = _extract(kits[kit_name], name, table, tmp_path)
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


def test_both_kits_have_cases():
    assert {param.values[0] for param in _cases()} == set(KITS)


def test_netlist_in_microns(kits):
    line = ".subckt c D G S B\nX0 D G S B sg13_lv_pmos w=2.5u l=500n ng=2 ad=0.17p pd=1.68u as=0 ps=0\n.ends\n"
    device, = extraction.parse(in_microns(line, kits["sg13g2"]), "c")
    assert device.params == pytest.approx(
        {"w": 2.5, "l": 0.5, "nf": 2, "ad": 0.17, "pd": 1.68, "as": 0.0, "ps": 0.0}, abs=0, rel=1e-9)
    # sky130 netlists are in um already
    assert in_microns(line, kits["sky130"]) == line


def test_garbled_units_fail(kits):
    with pytest.raises(extraction.NetlistError, match="unknown unit"):
        in_microns(".subckt c a b\nX0 a b a b m1 w=2.5q l=1u\n.ends\n", kits["sg13g2"])
    with pytest.raises(extraction.NetlistError, match="count with a unit"):
        in_microns(".subckt c a b\nX0 a b a b m1 w=2.5u l=1u ng=2u\n.ends\n", kits["sg13g2"])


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
