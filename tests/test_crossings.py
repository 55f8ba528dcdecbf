import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import crossings  # noqa: E402

CORNERS = [{"name": "hot", "process": "ff", "temp": 125, "vdd": 1.62, "res": "low"},
           {"name": "cold", "process": "ss", "temp": -40, "vdd": 1.62, "res": "high"}]


def output(first_hot="30.5", first_cold="40.2"):
    lines = ["osc hot: freq_khz=116.15, duty_pct=49.996, idd_ua=0.60399, ich_na=38.394",
             "osc cold: freq_khz=77.76, duty_pct=49.988, idd_ua=0.80463, ich_na=55.288"]
    for name, first in (("hot", first_hot), ("cold", first_cold)):
        for ramp in ("1", "100"):
            for vdd in ("1.62", "1.98"):
                edge = ", first_edge_us=2.5"
                if ramp == "1" and vdd == "1.62":
                    edge = f", first_edge_us={first}" if first else ""
                lines.append(f"startup {name} ramp_us={ramp} vdd={vdd}: period_us=10.2, settle_us=30.1{edge}")
    lines.append("row freq, missed on the schematic: 116.15 kHz (at least 90, at most 110) at hot")
    return "\n".join(lines) + "\n"


def test_parse_reads_every_run():
    runs = crossings.parse(output(), ["hot", "cold"])
    assert runs[("osc", "hot", "")]["freq_khz"] == 116.15
    assert runs[("startup", "cold", "ramp_us=1 vdd=1.62")] == {"period_us": 10.2, "settle_us": 30.1,
                                                                "first_edge_us": 40.2}


def test_parse_fails_on_a_missing_corner():
    with pytest.raises(crossings.StudyError, match="no osc run at warm"):
        crossings.parse(output(), ["hot", "warm"])
    text = "\n".join(line for line in output().splitlines() if not line.startswith("startup cold"))
    with pytest.raises(crossings.StudyError, match="no startup run at cold"):
        crossings.parse(text, ["hot", "cold"])


@pytest.mark.parametrize("hot, cold, where", [("30.5", "40.2", "cold, 1.62 V, 1 us ramp"),
                                              ("40.2", "30.5", "hot, 1.62 V, 1 us ramp")])
def test_report_names_the_latest_first_edge_either_way(hot, cold, where):
    text, misses = crossings.report(CORNERS, crossings.parse(output(hot, cold), ["hot", "cold"]), "x", "abc")
    assert not misses and f"40.20 us, at {where}" in text


@pytest.mark.parametrize("first, missed", [("50.1", True), ("49.9", False), (None, True)])
def test_report_lists_a_startup_miss(first, missed):
    text, misses = crossings.report(CORNERS, crossings.parse(output(first_cold=first), ["hot", "cold"]), "x", "abc")
    assert (misses == ["cold, 1.62 V, 1 us ramp"]) == missed
    assert ("none / 30.10 / 10.20" in text) == (first is None)


def test_report_gives_the_ranges_of_the_osc_figures():
    text, _ = crossings.report(CORNERS, crossings.parse(output(), ["hot", "cold"]), "x", "abc")
    assert "The frequency ranges from 77.76 to 116.15 kHz" in text
    assert "The supply current ranges from 0.60399 to 0.80463 uA" in text


STUB = """
import json
import sys
from pathlib import Path

case = json.loads(Path(sys.argv[0]).with_name("case.json").read_text())
Path(sys.argv[0]).with_name("argv.json").write_text(json.dumps(sys.argv[1:]))
print(case["printed"], end="")
sys.exit(case["code"])
"""

CLOSING = "Not a sign-off. Schematic of wakeosc; runs in build/crossings/sky130/spec\n"


def sim_output(osc=None, closing=CLOSING):
    """What signoff sim prints for every corner of the study, with the osc lines in osc put in."""
    osc = osc or {}
    lines = []
    for corner in crossings.corners():
        name = corner["name"]
        lines.append(f"osc {name}: " + osc.get(name, "freq_khz=96.5, duty_pct=49.99, idd_ua=0.72, ich_na=48.1"))
        for ramp in ("1", "100"):
            for vdd in ("1.62", "1.98"):
                lines.append(f"startup {name} ramp_us={ramp} vdd={vdd}: first_edge_us=31.2, period_us=10.4, "
                             "settle_us=28.3")
    lines.append("row freq, missed on the schematic: 132.56 kHz (at least 90, at most 110) at ff_hot_low; "
                 "8 values from 70.622 to 132.56, 4 outside")
    lines.append("row startup, met on the schematic: 44.05 us (at most 50) at ff_slow_passives_hot")
    return "\n".join(lines) + "\n" + closing


def run_main(tmp_path, monkeypatch, printed, code, reuse=False):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "case.json").write_text(json.dumps({"printed": printed, "code": code}))
    stub = folder / "signoff"
    stub.write_text(f"#!{sys.executable}\n{STUB}")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    report = tmp_path / "crossings.rst"
    status = crossings.main(["--out", str(tmp_path / "run"), "--report", str(report)] + ["--reuse"] * reuse)
    return status, report


# signoff sim exits 1 whenever the freq or idd row misses, as it does at most of these corners
@pytest.mark.parametrize("code", [0, 1])
def test_main_passes_a_run_that_holds(tmp_path, monkeypatch, code):
    committed = (ROOT / "doc" / "crossings_sky130.rst").stat().st_mtime_ns
    status, report = run_main(tmp_path, monkeypatch, sim_output(), code)
    assert status == 0
    argv = json.loads((tmp_path / "bin" / "argv.json").read_text())
    assert argv[:4] == ["sim", str(crossings.CONFIG), "osc", "startup"]
    assert "The latest first edge that meets the row is 31.20 us" in report.read_text()
    assert (ROOT / "doc" / "crossings_sky130.rst").stat().st_mtime_ns == committed


@pytest.mark.parametrize("printed, code", [
    (sim_output(closing="SIGNOFF ERROR: there is no cell wakeosc_spare\n"), 2),
    (sim_output(closing="Traceback (most recent call last):\nKeyError: 'wakeosc'\n"), 1),
    (sim_output(closing=""), 143),
    (sim_output(), 3),
], ids=["error", "traceback", "killed", "unknown_code"])
def test_main_fails_when_signoff_sim_fails(tmp_path, monkeypatch, capsys, printed, code):
    status, report = run_main(tmp_path, monkeypatch, printed, code)
    assert status == 1 and "crossings: signoff sim exited with" in capsys.readouterr().err
    assert not report.exists()
    assert run_main(tmp_path, monkeypatch, printed, code, reuse=True)[0] == 1


@pytest.mark.parametrize("line", [
    "ngspice: Error: no such vector v(clk); see build/crossings/sky130/spec/osc/sf/run.log",
    "duty_pct=49.99, idd_ua=0.72, ich_na=48.1",
    "freq_khz=none, duty_pct=none, idd_ua=0.72, ich_na=48.1",
], ids=["fault", "no_figure", "none"])
def test_main_fails_when_an_osc_run_gives_no_frequency(tmp_path, monkeypatch, line):
    status, report = run_main(tmp_path, monkeypatch, sim_output({"sf": line}), 0)
    assert status == 1 and "The osc bench gives no positive frequency at: sf." in report.read_text()


@pytest.mark.parametrize("frequency, status", [("0", 1), ("0.0", 1), ("0.001", 0)])
def test_zero_frequency_is_past_the_limit(tmp_path, monkeypatch, frequency, status):
    line = f"freq_khz={frequency}, duty_pct=49.99, idd_ua=0.72, ich_na=48.1"
    assert run_main(tmp_path, monkeypatch, sim_output({"fs": line}), 0)[0] == status
