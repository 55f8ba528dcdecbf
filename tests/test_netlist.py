import os
import shutil
from collections import Counter
from pathlib import Path

import pytest

from hawkwake import build, netlist, symbols
from hawkwake.kit import load

ROOT = Path(__file__).resolve().parent.parent

GOOD = """** sch_path: top.sch
.subckt top VDD VSS CLK
*.PININFO VDD:B VSS:B CLK:B
x1 CLK CLK VSS VSS reset_switch
x2 VDD CLK VSS VSS reset_switch
.ends
"""
SWITCH = """* reset_switch
.subckt reset_switch D G S VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1
.ends reset_switch
"""


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "reset_switch.spice").write_text(SWITCH)
    return folder


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    """The committed schematic, netlisted and joined with subcircuits written from the sizes."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH")
    folder = tmp_path_factory.mktemp("cells")
    kit = load("sky130")
    for cell in build.cells(kit, build.read_cells(ROOT / "design" / "sky130" / "sizes.toml")):
        (folder / f"{cell.name}.spice").write_text(cell.subckt())
    text = netlist.xschem(ROOT / "design" / "wakeosc.sch", ROOT / "design" / "symbols")
    return netlist.join(text, folder), folder


def test_join_puts_each_cell_once_ahead_of_the_top(cells):
    text = netlist.join(GOOD.replace("top", "wakeosc"), cells, title="joined")
    assert text.startswith("* joined\n")
    assert text.count(".subckt reset_switch ") == 1
    assert text.index(".subckt reset_switch") < text.index(".subckt wakeosc VDD VSS CLK")
    assert text.rstrip().endswith(".ends wakeosc")


@pytest.mark.parametrize("change,message", [
    (("x2 VDD CLK VSS VSS reset_switch", "v1 VDD VSS 1.8"), "not an instance"),
    (("x2 VDD CLK VSS VSS reset_switch", "r1 VDD VSS 1k"), "not an instance"),
    (("x2 VDD CLK VSS VSS reset_switch", "x2 VDD CLK VSS VSS reset_switch m=2"), "parameter"),
    (("VDD VSS CLK\n", "VSS VDD CLK\n"), "ports VSS VDD CLK"),
    (("subckt wakeosc", "subckt other"), "opens subcircuit other"),
    ((".ends", ""), "not closed"),
    (("x2 VDD CLK VSS VSS reset_switch", "x2 VDD CLK VSS reset_switch"), "3 nets"),
    (("reset_switch\n.ends", "no_cell\n.ends"), "no subcircuit file"),
])
def test_join_refuses(cells, change, message):
    text = GOOD.replace("top", "wakeosc").replace(*change)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.join(text, cells)


@pytest.mark.parametrize("element", [
    "m1 VDD CLK VSS VSS sky130_fd_pr__nfet_01v8",
    "M1 VDD CLK VSS VSS sky130_fd_pr__nfet_01v8",
    "c1 CLK VSS 1p",
    "C1 CLK VSS 1p",
    "i1 VDD CLK 1u",
    "I1 VDD CLK 1u",
    "b1 CLK VSS V=1",
    "B1 CLK VSS V=1",
    "e1 CLK VSS VDD VSS 2",
    "E1 CLK VSS VDD VSS 2",
])
def test_join_refuses_an_element_in_the_top(cells, element):
    text = GOOD.replace("top", "wakeosc").replace("x2 VDD CLK VSS VSS reset_switch", element)
    with pytest.raises(netlist.NetlistError, match="not an instance"):
        netlist.join(text, cells)


def test_join_takes_an_upper_case_instance(cells):
    text = GOOD.replace("top", "wakeosc").replace("x2 ", "X2 ")
    assert "X2 VDD CLK VSS VSS reset_switch" in netlist.join(text, cells)


def test_join_refuses_more_nets_than_ports(cells):
    text = GOOD.replace("top", "wakeosc").replace("x2 VDD CLK VSS VSS", "x2 VDD CLK VSS VSS VDD")
    with pytest.raises(netlist.NetlistError, match="5 nets on reset_switch, which has 4 ports"):
        netlist.join(text, cells)


@pytest.mark.parametrize("body", [
    SWITCH.replace("reset_switch", "other_switch"),
    "* reset_switch\n",
    "",
])
def test_join_refuses_a_cell_file_without_its_subcircuit(cells, body):
    (cells / "reset_switch.spice").write_text(body)
    with pytest.raises(netlist.NetlistError, match="holds no subcircuit reset_switch"):
        netlist.join(GOOD.replace("top", "wakeosc"), cells)


@pytest.mark.parametrize("multiplier", ["m=2", "M=2", "m = 2", "\n+ m=2", "\n+m=2"])
def test_join_refuses_m_in_a_cell(cells, multiplier):
    (cells / "reset_switch.spice").write_text(SWITCH.replace("nf=1", f"nf=1 {multiplier}"))
    with pytest.raises(netlist.NetlistError, match="m="):
        netlist.join(GOOD.replace("top", "wakeosc"), cells)


@pytest.mark.parametrize("multiplier", ["m=2", "M=2"])
def test_join_refuses_m_in_the_second_cell(cells, multiplier):
    stage = SWITCH.replace("reset_switch", "stage_n").replace("nf=1", f"nf=1 {multiplier}")
    (cells / "stage_n.spice").write_text(stage)
    text = GOOD.replace("top", "wakeosc").replace("VSS VSS reset_switch\n.ends",
                                                  "VSS VSS stage_n\n.ends")
    message = f"stage_n carries a multiplier .*nf=1 {multiplier}"
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.join(text, cells)


def test_join_takes_two_cells_without_m(cells):
    (cells / "stage_n.spice").write_text(SWITCH.replace("reset_switch", "stage_n"))
    text = GOOD.replace("top", "wakeosc").replace("VSS VSS reset_switch\n.ends",
                                                  "VSS VSS stage_n\n.ends")
    joined = netlist.join(text, cells)
    assert joined.index(".subckt reset_switch") < joined.index(".subckt stage_n")


def test_join_refuses_an_empty_netlist(cells):
    with pytest.raises(netlist.NetlistError, match="does not open"):
        netlist.join("** nothing\n", cells)


def test_join_refuses_a_top_without_instances(cells):
    text = ".subckt wakeosc VDD VSS CLK\n*.PININFO VDD:B VSS:B CLK:B\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="no instances"):
        netlist.join(text, cells)


def _schematic(folder, symbol):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for index, (x, y, net) in enumerate([(-120, -10, "CAPA"), (-120, 10, "RSTA"),
                                         (120, -10, "VSS"), (120, 10, "VSS")]):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} lab={net}}}")
    for index, port in enumerate(("CAPA", "RSTA", "VSS")):
        lines.append(f"C {{iopin.sym}} 300 {40 * index} 0 0 {{name=p{index} lab={port}}}")
    path = folder / "one.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_xschem_netlists_a_symbol_in_port_order(tmp_path):
    sym = tmp_path / "symbols"
    sym.mkdir()
    (sym / "reset_switch.sym").write_text(
        symbols.symbol("reset_switch", ["D", "G", "S", "VSS"], "test"))
    text = netlist.xschem(_schematic(tmp_path, "reset_switch.sym"), sym)
    assert netlist.parse(text, "one", ("CAPA", "RSTA", "VSS")) == [
        ("x1", ("CAPA", "RSTA", "VSS", "VSS"), "reset_switch")]


def test_xschem_fails_on_a_missing_symbol(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.xschem(_schematic(tmp_path, "no_such_cell.sym"), tmp_path)


def _stub(folder, monkeypatch, log, stream, status, writes=True):
    """An xschem that writes GOOD as its netlist, logs one line and exits with status."""
    binary = folder / "stub" / "bin"
    binary.mkdir(parents=True)
    (folder / "stub" / "share" / "xschem" / "xschem_library" / "devices").mkdir(parents=True)
    redirect = " >&2" if stream == "stderr" else ""
    write = f"cat > \"$out/$name\" <<'EOF'\n{GOOD}EOF\n" if writes else ""
    script = binary / "xschem"
    script.write_text(
        "#!/bin/sh\n"
        "while [ $# -gt 0 ]; do\n"
        "  case \"$1\" in\n"
        "    -o) out=$2; shift ;;\n"
        "    -N) name=$2; shift ;;\n"
        "  esac\n"
        "  shift\n"
        "done\n"
        f"{write}"
        f"echo '{log}'{redirect}\n"
        f"exit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    schematic = folder / "top.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    return schematic


def test_xschem_stub_with_a_clean_log_is_taken(tmp_path, monkeypatch):
    schematic = _stub(tmp_path, monkeypatch, "Sourcing xschemrc init file", "stdout", 0)
    assert netlist.xschem(schematic, tmp_path) == GOOD


@pytest.mark.parametrize("log,stream", [
    ("Error: undefined symbol", "stdout"),
    ("ERROR: undefined symbol", "stderr"),
    ("symbol cell.sym not found", "stdout"),
    ("Cannot open file cell.sym", "stderr"),
])
def test_xschem_fails_on_an_error_logged_with_exit_0(tmp_path, monkeypatch, log, stream):
    schematic = _stub(tmp_path, monkeypatch, log, stream, 0)
    with pytest.raises(netlist.NetlistError, match=f"xschem on .*{log}"):
        netlist.xschem(schematic, tmp_path)


def test_xschem_fails_on_exit_1_with_a_clean_log(tmp_path, monkeypatch):
    schematic = _stub(tmp_path, monkeypatch, "Sourcing xschemrc init file", "stdout", 1)
    with pytest.raises(netlist.NetlistError, match="xschem failed"):
        netlist.xschem(schematic, tmp_path)


def test_xschem_fails_on_exit_0_without_a_netlist(tmp_path, monkeypatch):
    schematic = _stub(tmp_path, monkeypatch, "done", "stdout", 0, writes=False)
    with pytest.raises(netlist.NetlistError, match="xschem failed"):
        netlist.xschem(schematic, tmp_path)


def test_xschem_fails_on_a_missing_schematic(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.xschem(tmp_path / "none.sch", tmp_path)


def _devices(text):
    """Instances of the top subcircuit as {name: (cell, {port: net})}."""
    ports, devices, top = {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            top = words[1] == "wakeosc"
            ports[words[1]] = words[2:]
        elif top and words and words[0].startswith("x"):
            devices[words[0]] = (words[-1], dict(zip(ports[words[-1]], words[1:-1])))
    return devices


def test_schematic_counts(design):
    counts = Counter(cell for cell, _ in _devices(design[0]).values())
    assert counts["comparator_pair"] == 2
    assert counts["comparator_load"] == 2
    assert counts["reset_switch"] == 2
    assert counts["stage_n"] == 2
    assert counts["timing_cap"] == counts["timing_res"] == counts["bias_mirror"] == 1
    assert counts["latch_p"] == counts["latch_p_skew"] == 2
    assert counts["hold_source"] == counts["hold_cap"] == counts["hold_discharge"] == 1
    assert counts["startup_injector"] == counts["startup_limit"] == counts["startup_sense_a"] == 1
    assert "m=" not in design[0]


def test_each_reset_switch_is_driven_by_the_inverse_of_the_other_latch_output(design):
    check_reset_drive(_devices(design[0]))


def test_reset_drive_check_fails_with_the_switches_swapped(design):
    devices = _devices(design[0])
    switches = [nets for cell, nets in devices.values() if cell == "reset_switch"]
    switches[0]["G"], switches[1]["G"] = switches[1]["G"], switches[0]["G"]
    with pytest.raises(AssertionError):
        check_reset_drive(devices)


def check_reset_drive(devices):

    def driven(net, cell_prefix="logic"):
        return [nets for cell, nets in devices.values()
                if cell.startswith(cell_prefix) and nets.get("D") == net]

    for side in ("CA", "CB"):
        capacitor = next(nets[side] for cell, nets in devices.values() if cell == "timing_cap")
        pair = next(nets for cell, nets in devices.values()
                    if cell == "comparator_pair" and nets["GA"] == capacitor)
        switch = next(nets for cell, nets in devices.values()
                      if cell == "reset_switch" and nets["D"] == capacitor)
        # the comparator's output through its stage and inverter is the latch input
        stage = next(nets for cell, nets in devices.values()
                     if cell == "stage_n" and nets["G"] == pair["DB"])
        latch_input = driven_by_gate(devices, stage["D"])
        # the switch gate is a NAND of the hold's READY and the NOR output that this input pulls low
        inverter_input = {nets["G"] for nets in driven(switch["G"])}
        assert "READY" in inverter_input
        inverter_input.discard("READY")
        assert len(inverter_input) == 1
        nor_output = inverter_input.pop()
        nor_inputs = {nets["G"] for cell, nets in devices.values()
                      if cell == "logic_n" and nets["D"] == nor_output}
        assert latch_input in nor_inputs, (side, latch_input, nor_output)


def test_hold_resets_both_switches_clears_the_latch_and_gates_the_clock(design):
    devices = _devices(design[0])
    # READY is H through two inverters, and H charges from the gate line into the hold capacitor
    hold = next(nets for cell, nets in devices.values() if cell == "hold_source")
    inverse = driven_by_gate(devices, hold["D"])
    # the first inverter has cells of its own, so that each kit sets its trip point
    assert {cell for cell, nets in devices.values() if nets.get("G") == hold["D"] and cell != "hold_cap"} \
        == {"hold_inv_n", "hold_inv_p"}
    outputs = {nets["D"] for cell, nets in devices.values() if cell.startswith("logic") and nets["G"] == inverse}
    assert hold["G"] == "GL" and outputs == {"READY", "Q"}
    assert any(cell == "hold_cap" and nets["G"] == hold["D"] for cell, nets in devices.values())
    # the discharge follows SU through two inverters, so a partial rise of SU leaves H alone
    clear = driven_by_gate(devices, driven_by_gate(devices, "SU"))
    assert any(cell == "hold_discharge" and nets["D"] == hold["D"] and nets["G"] == clear
               for cell, nets in devices.values())
    # while H is low its inverse pulls Q down
    assert any(cell == "logic_n" and nets["D"] == "Q" and nets["G"] == inverse for cell, nets in devices.values())
    # the first buffer stage is a NAND of Q and READY
    gates = {nets["G"] for cell, nets in devices.values() if cell.startswith("logic") and nets["D"] == "CLKB"}
    assert gates == {"Q", "READY"}


def test_start_up_limit_sits_below_the_injector_with_its_gates_at_vdd(design):
    devices = _devices(design[0])
    injector = next(nets for cell, nets in devices.values() if cell == "startup_injector")
    limit = next(nets for cell, nets in devices.values() if cell == "startup_limit")
    assert injector["D"] == "GL" and injector["G"] == "SU"
    assert limit["D"] == injector["S"] and limit["G"] == "VDD" and limit["S"] == "VSS"
    # SU has a weak pull-up, so it carries only the injector's gate and an inverter
    assert sorted(cell for cell, nets in devices.values() if nets.get("G") == "SU") \
        == ["logic_n", "logic_p", "startup_injector"]


def driven_by_gate(devices, gate):
    outputs = {nets["D"] for cell, nets in devices.values()
               if cell in ("logic_n", "logic_p", "hold_inv_n", "hold_inv_p") and nets["G"] == gate}
    assert len(outputs) == 1
    return outputs.pop()
