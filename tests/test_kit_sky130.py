import re

import pytest

from hawkwake.kit import KitError, load
from hawkwake.sizing.sweep import run_deck


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def test_setup_writes_the_libraries_start_up_file(kit, tmp_path):
    environment = kit.spice.setup(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines
    assert "set num_threads=1" in lines
    assert environment["OMP_NUM_THREADS"] == "1"


# the reference pair draws one 5 um finger of the sizing as two of 2.5 um, as sign-off simulates it
def test_two_fingers_act_as_two_devices(kit, tmp_path):
    lines = [
        "* fingers", kit.spice.header("tt", "typ", "typ"), ".temp 27",
        "i1 0 g1 50n", kit.spice.instance("m1", "nmos", ("g1", "g1", "0", "0"), w=5, l=2, nf=2),
        "i2 0 g2 50n", kit.spice.instance("m2", "nmos", ("g2", "g2", "0", "0"), w=2.5, l=2),
        kit.spice.instance("m3", "nmos", ("g2", "g2", "0", "0"), w=2.5, l=2),
        ".control", "op", "print v(g1) v(g2)", ".endc", ".end",
    ]
    output = run_deck(kit, tmp_path, "fingers", "\n".join(lines) + "\n")
    found = dict(re.findall(r"^v\((g\d)\) = (\S+)$", output, re.M))
    assert set(found) == {"g1", "g2"}, output[-500:]
    assert float(found["g1"]) == pytest.approx(float(found["g2"]), abs=1e-4)


def drain_current_deck(kit, role, w, l, vdd):
    vector = kit.spice.drain_current("xa.x1", role)
    lines = ["* drain current", kit.spice.header("tt", "typ", "typ"), ".subckt cell D G S B",
             kit.spice.instance("1", role, ("D", "G", "S", "B"), w=w, l=l), ".ends cell",
             "vd d 0 0.4", f"vg g 0 {vdd}", "xa d g 0 0 cell",
             ".control", f"save {vector} i(vd)", "op", f"print {vector}", "print i(vd)", ".endc", ".end"]
    return vector, "\n".join(lines) + "\n"


def read_print(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.M)
    assert len(found) == 1, output[-500:]
    return float(found[0])


def test_drain_current_names_the_device(kit, tmp_path):
    vector, deck = drain_current_deck(kit, "nmos", 0.42, 5, 1.8)
    output = run_deck(kit, tmp_path, "drain", deck)
    current = read_print(output, vector)
    assert current > 1e-6
    assert current == pytest.approx(-read_print(output, "i(vd)"), rel=1e-6)


def test_drain_current_of_a_resistor_fails(kit):
    with pytest.raises(KitError, match="no MOS device"):
        kit.spice.drain_current("xa.x1", "poly_res_mid")
