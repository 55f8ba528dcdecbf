import re
from pathlib import Path

import pytest

from hawkwake import build, symbols
from hawkwake.kit import load
from hawkwake.primitives.magic import LayoutError

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m hawkwake.symbols sky130"


def pins(text):
    return re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}$", text, re.M)


def test_committed_symbols_are_the_generated_ones(tmp_path):
    kit = load("sky130")
    table = build.read_cells(ROOT / "design" / "sky130" / "sizes.toml")
    written = symbols.write(kit, table, tmp_path, GENERATOR)
    committed = sorted(path.name for path in (ROOT / "design" / "symbols").glob("*.sym"))
    assert committed == sorted(path.name for path in written)
    for path in written:
        assert (ROOT / "design" / "symbols" / path.name).read_text() == path.read_text()


def test_pins_follow_the_subcircuit_ports():
    kit = load("sky130")
    table = build.read_cells(ROOT / "design" / "sky130" / "sizes.toml")
    for cell in build.cells(kit, table):
        text = symbols.symbol(cell.name, cell.ports, GENERATOR)
        assert pins(text) == cell.ports
        assert f'format="@name @pinlist {cell.name}"' in text
        assert "type=primitive" in text
        assert "do not edit" in text


def test_pins_do_not_overlap():
    text = symbols.symbol("wide", ["A", "B", "C", "D", "E", "VDD", "VSS"], GENERATOR)
    places = re.findall(r"^B 5 (\S+) (\S+) ", text, re.M)
    assert len(set(places)) == 7


def test_supplies_go_right():
    left, right = symbols.sides(["VSS", "D", "G", "S"])
    assert left == ["D", "G"]
    assert right == ["S", "VSS"]


@pytest.mark.parametrize("ports,message", [
    ([], "at least one port"),
    (["D", "G", "D"], "repeat"),
])
def test_bad_port_lists_fail(ports, message):
    with pytest.raises(LayoutError, match=message):
        symbols.symbol("cell", ports, GENERATOR)


def test_missing_table_fails(tmp_path):
    assert symbols.main(["sky130", "--cells", str(tmp_path / "none.toml"),
                         "--out", str(tmp_path)]) == 1
