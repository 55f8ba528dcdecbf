import re

import pytest

from hawkwake.kit import load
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
