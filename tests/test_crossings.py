import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import crossings  # noqa: E402

CORNERS = [{"name": "hot", "process": "ff", "temp": 125, "vdd": 1.62, "res": "low"},
           {"name": "cold", "process": "ss", "temp": -40, "vdd": 1.62, "res": "high"}]


def study(kit="sky130", corners=CORNERS):
    return dict(crossings.read_study(kit), corners=corners)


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
    text, misses = crossings.report(study(), crossings.parse(output(hot, cold), ["hot", "cold"]), "x", "abc")
    assert not misses and f"40.20 us, at {where}" in text


@pytest.mark.parametrize("first, missed", [("50.1", True), ("49.9", False), (None, True)])
def test_report_lists_a_startup_miss(first, missed):
    text, misses = crossings.report(study(), crossings.parse(output(first_cold=first), ["hot", "cold"]), "x", "abc")
    assert (misses == ["cold, 1.62 V, 1 us ramp"]) == missed
    assert ("none / 30.10 / 10.20" in text) == (first is None)


def test_report_gives_the_ranges_of_the_osc_figures():
    text, _ = crossings.report(study(), crossings.parse(output(), ["hot", "cold"]), "x", "abc")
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


def sim_output(osc=None, closing=CLOSING, kit="sky130"):
    """What signoff sim prints for every corner of the study, with the osc lines in osc put in."""
    osc = osc or {}
    lines = []
    found = crossings.read_study(kit)
    for corner in found["corners"]:
        name = corner["name"]
        lines.append(f"osc {name}: " + osc.get(name, "freq_khz=96.5, duty_pct=49.99, idd_ua=0.72, ich_na=48.1"))
        for ramp in found["ramps"]:
            for vdd in found["supplies"]:
                lines.append(f"startup {name} ramp_us={ramp} vdd={vdd}: first_edge_us=31.2, period_us=10.4, "
                             "settle_us=28.3")
    lines.append("row freq, missed on the schematic: 132.56 kHz (at least 90, at most 110) at ff_hot_low; "
                 "8 values from 70.622 to 132.56, 4 outside")
    lines.append("row startup, met on the schematic: 44.05 us (at most 50) at ff_slow_passives_hot")
    return "\n".join(lines) + "\n" + closing


def put_stub(tmp_path, monkeypatch, printed, code):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    (folder / "case.json").write_text(json.dumps({"printed": printed, "code": code}))
    stub = folder / "signoff"
    stub.write_text(f"#!{sys.executable}\n{STUB}")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder / "argv.json"


def run_main(tmp_path, monkeypatch, printed, code, reuse=False):
    put_stub(tmp_path, monkeypatch, printed, code)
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
    assert argv[:4] == ["sim", "studies/crossings_sky130.toml", "osc", "startup"]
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


def test_sky130_study_reads_its_file_and_the_limits():
    found = crossings.read_study("sky130")
    assert [corner["name"] for corner in found["corners"]] == [
        "ss_cold_low", "ff_hot_low", "ss_fast_passives_cold", "ss_fast_passives_hot", "ff_slow_passives_cold",
        "ff_slow_passives_hot", "sf", "fs"]
    assert (found["temps"], found["supplies"], found["ramps"]) == ((-40, 125), ["1.62", "1.98"], ["1", "100"])


def test_sg13g2_crossings_lie_in_the_specification():
    found = crossings.read_study("sg13g2")
    assert (found["temps"], found["supplies"], found["ramps"]) == ((-40, 125), ["1.08", "1.32"], ["1", "100"])
    corners = {corner["name"]: corner for corner in found["corners"]}
    assert len(corners) == len(found["corners"]) == 9
    assert not {"tt", "ss_cold", "ff_hot"} & set(corners)
    for corner in corners.values():
        assert 1.08 <= corner["vdd"] <= 1.32 and -40 <= corner["temp"] <= 125 and "hbt" not in corner
        assert corner.get("res") == corner.get("cap") in (None, "bcs", "wcs")
    assert {name: (corner["process"], corner["vdd"], corner["temp"], corner.get("res")) for name, corner in
            corners.items()} == {
        "ss_cold_low": ("ss", 1.08, -40, "wcs"), "ff_hot_low": ("ff", 1.08, 125, "bcs"),
        "ss_fast_passives_cold": ("ss", 1.2, -40, "bcs"), "ss_fast_passives_hot": ("ss", 1.2, 125, "bcs"),
        "ff_slow_passives_cold": ("ff", 1.2, -40, "wcs"), "ff_slow_passives_hot": ("ff", 1.2, 125, "wcs"),
        "sf": ("sf", 1.2, 27, None), "fs": ("fs", 1.2, 27, None), "tt_hot_high": ("tt", 1.32, 125, None)}


def kit_root(tmp_path, monkeypatch, files=None):
    """Copies of the signoff folder and the crossings files under tmp_path/root, with files put in."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "studies").mkdir()
    (root / "doc").mkdir()
    for kit in crossings.KITS:
        shutil.copy(ROOT / "studies" / f"crossings_{kit}.toml", root / "studies")
    for name, text in (files or {}).items():
        if text is None:
            (root / name).unlink()
        else:
            (root / name).write_text(text)
    monkeypatch.setattr(crossings, "ROOT", root)
    return root


def corner_text(name, vdd=1.2, temp=27):
    return f'[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = {vdd}\ntemp = {temp}\n'


LIMITS = ROOT / "signoff" / "wakeosc_sg13g2.limits.toml"


def test_signoff_corners_come_from_the_limits_file(tmp_path, monkeypatch):
    limits = LIMITS.read_text() + corner_text("sf", 1.2, 27)
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": limits})
    names = [corner["name"] for corner in crossings.read_study("sg13g2")["corners"]]
    assert "sf" not in names and "fs" in names and len(names) == 8


@pytest.mark.parametrize("cold, hot", [(-40, 150), (150, -40)], ids=["cold_first", "hot_first"])
def test_temperature_range_is_that_of_the_signoff_corners(tmp_path, monkeypatch, cold, hot):
    limits = LIMITS.read_text() + corner_text("extra_a", temp=cold) + corner_text("extra_b", temp=hot)
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": limits})
    found = crossings.read_study("sg13g2")
    assert found["temps"] == (-40, 150)
    text, _ = crossings.report(dict(found, corners=CORNERS), crossings.parse(output(), ["hot", "cold"]), "x", "abc")
    assert "(process, -40 to 150 C, 1.08 to 1.32 V," in text


@pytest.mark.parametrize("at", ["{vdd = [1.32, 1.08], ramp_us = [1, 100]}", "{vdd = [1.08, 1.32], ramp_us = [1, 100]}"],
                         ids=["high_first", "low_first"])
def test_supply_range_reads_either_order(tmp_path, monkeypatch, at):
    limits = LIMITS.read_text().replace("at = {vdd = [1.08, 1.32], ramp_us = [1, 100]}", f"at = {at}")
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": limits})
    found = crossings.read_study("sg13g2")
    text, _ = crossings.report(dict(found, corners=CORNERS), crossings.parse(output(), ["hot", "cold"]), "x", "abc")
    assert "1.08 to 1.32 V" in text


@pytest.mark.parametrize("old, new, words", [
    ('name = "startup"\n', 'name = "startup_late"\n', "includes 0 startup rows"),
    ("at = {vdd = [1.08, 1.32], ramp_us = [1, 100]}", "at = {ramp_us = [1, 100]}", "sets no vdd"),
    ("at = {vdd = [1.08, 1.32], ramp_us = [1, 100]}", "at = {vdd = [1.08, 1.32], ramp_us = []}", "sets no ramp_us"),
    ("at = {vdd = [1.08, 1.32], ramp_us = [1, 100]}", 'at = {vdd = ["low"], ramp_us = [1]}', "sets no vdd"),
], ids=["no_row", "no_vdd", "no_ramp", "text_vdd"])
def test_startup_row_must_give_supplies_and_ramps(tmp_path, monkeypatch, old, new, words):
    assert old in LIMITS.read_text()
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": LIMITS.read_text().replace(old, new)})
    with pytest.raises(crossings.StudyError, match=words):
        crossings.read_study("sg13g2")


def test_ramps_come_from_the_startup_row(tmp_path, monkeypatch):
    limits = LIMITS.read_text().replace("ramp_us = [1, 100]}", "ramp_us = [1, 10]}")
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": limits})
    found = crossings.read_study("sg13g2")
    assert found["ramps"] == ["1", "10"]
    printed = output().replace("ramp_us=100 vdd=1.62", "ramp_us=10 vdd=1.08").replace("vdd=1.62", "vdd=1.08")
    text, misses = crossings.report(dict(found, corners=CORNERS), crossings.parse(printed, ["hot", "cold"]), "x", "abc")
    assert "     - Ramp 10 us\n" in text and "Ramp 100 us" not in text
    assert misses == ["hot, 1.32 V, 1 us ramp", "hot, 1.32 V, 10 us ramp", "cold, 1.32 V, 1 us ramp",
                      "cold, 1.32 V, 10 us ramp"]


def test_a_file_without_signoff_corners_fails(tmp_path, monkeypatch):
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sg13g2.toml": corner_text("tt_hot_high", 1.32, 125)})
    with pytest.raises(crossings.StudyError, match="includes no sign-off corner"):
        crossings.read_study("sg13g2")


def test_a_file_of_signoff_corners_alone_adds_none(tmp_path, monkeypatch):
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sg13g2.toml": 'include = "signoff/wakeosc_sg13g2.toml"\n'
                                     + corner_text("tt")})
    with pytest.raises(crossings.StudyError, match="adds no corner"):
        crossings.read_study("sg13g2")


def test_report_gives_unequal_passives_both():
    corners = [dict(CORNERS[0], res="bcs", cap="wcs"), dict(CORNERS[1], res="wcs", cap="wcs")]
    text, _ = crossings.report(study("sg13g2", corners), crossings.parse(output(), ["hot", "cold"]), "x", "abc")
    assert "     - bcs resistor, wcs capacitor\n" in text and "     - wcs\n" in text
    assert "     - typical\n" in crossings.report(study("sg13g2", [{"name": "hot", "process": "ff", "temp": 125,
                                                                       "vdd": 1.08}]),
                                                 crossings.parse(output(), ["hot"]), "x", "abc")[0]


SKY130_OPENING = (
    "Crossings run on SKY130\n=======================\n\nRun: ``x`` at commit abc, written by "
    "``python3 studies/crossings.py``. The benches are those of sign-off on the schematic netlist; the corners "
    "combine the ranges of the specification (process, -40 to 125 C, 1.62 to 1.98 V, resistor and capacitor "
    "corners) beyond its three sign-off corners. The freq and idd rows are set at tt and 27 C only, so their "
    "figures here are for information.\n\n")


def test_report_keeps_the_sky130_words():
    text, _ = crossings.report(study(), crossings.parse(output(), ["hot", "cold"]), "x", "abc")
    assert text.startswith(SKY130_OPENING)
    assert "   * - Corner\n     - Supply (V)\n     - Ramp 1 us\n     - Ramp 100 us\n" in text
    assert "   * - cold\n     - 1.62\n     - 40.20 / 30.10 / 10.20\n     - 2.50 / 30.10 / 10.20\n" in text


def test_main_runs_the_kit_given(tmp_path, monkeypatch):
    root = kit_root(tmp_path, monkeypatch)
    printed = sim_output(kit="sg13g2").replace("startup tt_hot_high ramp_us=1 vdd=1.32: first_edge_us=31.2",
                                               "startup tt_hot_high ramp_us=1 vdd=1.32: first_edge_us=47.5")
    argv = put_stub(tmp_path, monkeypatch, printed, 1)
    assert crossings.main(["--kit", "sg13g2", "--jobs", "3"]) == 0
    names = ",".join(corner["name"] for corner in crossings.read_study("sg13g2")["corners"])
    assert json.loads(argv.read_text()) == ["sim", "studies/crossings_sg13g2.toml", "osc", "startup", "--schematic",
                                            "--samples", "0", "--corner", names, "-j", "3", "--out",
                                            "build/crossings/sg13g2"]
    text = (root / "doc" / "crossings_sg13g2.rst").read_text()
    assert text.startswith("Crossings run on SG13G2\n=======================\n")
    assert "written by ``python3 studies/crossings.py --kit sg13g2``" in text and "1.08 to 1.32 V" in text
    assert "   * - tt_hot_high\n     - 1.32\n     - 47.50 / 28.30 / 10.40\n" in text
    assert "47.50 us, at tt_hot_high, 1.32 V, 1 us ramp." in text
    assert (root / "build" / "crossings" / "sg13g2" / "sim.txt").exists()
    assert not (root / "doc" / "crossings_sky130.rst").exists()


def test_main_rejects_an_unknown_kit(tmp_path, monkeypatch, capsys):
    argv = put_stub(tmp_path, monkeypatch, sim_output(), 0)
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--kit", "nokit", "--out", str(tmp_path / "run"), "--report", str(tmp_path / "x.rst")])
    assert stop.value.code == 2 and "invalid choice: 'nokit'" in capsys.readouterr().err
    assert not argv.exists()


@pytest.mark.parametrize("files, words", [
    ({"studies/crossings_sg13g2.toml": None}, "the kit sg13g2 has no crossings file (studies/crossings_sg13g2.toml)"),
    ({"signoff/wakeosc_sg13g2.toml": None}, "there is no signoff/wakeosc_sg13g2.toml"),
    ({"studies/crossings_sg13g2.toml": "[[corner]\n"}, "line 1"),
], ids=["no_crossings_file", "no_config", "garbled"])
def test_main_fails_before_the_run_on_a_kit_it_cannot_read(tmp_path, monkeypatch, capsys, files, words):
    root = kit_root(tmp_path, monkeypatch, files)
    argv = put_stub(tmp_path, monkeypatch, sim_output(), 0)
    assert crossings.main(["--kit", "sg13g2"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("crossings: ") and words in error
    assert not argv.exists() and not (root / "doc" / "crossings_sg13g2.rst").exists()
