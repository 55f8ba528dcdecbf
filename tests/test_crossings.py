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

here = Path(sys.argv[0]).parent
case = json.loads((here / "case.json").read_text())
(here / "argv.json").write_text(json.dumps(sys.argv[1:]))
with open(here / "calls.jsonl", "a") as calls:
    calls.write(json.dumps(sys.argv[1:]) + "\\n")
if sys.argv[3] == "hold" and "sampled" in case:
    case = case["sampled"]
print(case["printed"], end="")
sys.exit(case["code"])
"""

CLOSING = "Not a sign-off. Schematic of wakeosc; runs in build/crossings/sky130/spec\n"


HOLD_FIGURES = "su_rest_v=0.0172, h_least_pct=99.92, late_edges=38"
MISMATCH = ("hold ff_slow_passives_hot ramp_us=1 vdd=1.98 mismatch: su_rest_v=0.0056607..0.020944(sigma 0.00412), "
            "h_least_pct=98.353..99.951(sigma 1.13), late_edges=28..29(sigma 0.707)")


STARTUP_FIGURES = "first_edge_us=31.2, period_us=10.4, settle_us=28.3"


def sim_output(osc=None, closing=CLOSING, kit="sky130", hold=None, mismatch=MISMATCH, between=None):
    """What signoff sim prints for every corner of the study, with the osc lines in osc, and the hold lines in
    hold and the startup lines at the points of the crossings file's own startup rows in between (both by corner
    and supply) put in; None leaves a line out."""
    osc, hold, between = osc or {}, hold or {}, between or {}
    lines = []
    found, hold_bench = crossings.read_study(kit), crossings.read_hold(kit)
    points = dict.fromkeys(point for row in crossings.read_startup(kit) for point in row["points"])
    for corner in found["corners"]:
        name = corner["name"]
        lines.append(f"osc {name}: " + osc.get(name, "freq_khz=96.5, duty_pct=49.99, idd_ua=0.72, ich_na=48.1"))
        for ramp in found["ramps"]:
            for vdd in found["supplies"]:
                lines.append(f"startup {name} ramp_us={ramp} vdd={vdd}: {STARTUP_FIGURES}")
        for ramp, vdd in points:
            figures = between.get((name, vdd), STARTUP_FIGURES)
            if figures is not None:
                lines.append(f"startup {name} ramp_us={ramp} vdd={vdd}: {figures}")
        if hold_bench:
            for vdd in ("1.62", "1.98"):
                text = hold.get((name, vdd), HOLD_FIGURES)
                if text is not None:
                    lines.append(f"hold {name} ramp_us=1 vdd={vdd}: {text}")
    if hold_bench and mismatch:
        lines.append(mismatch)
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


def calls(tmp_path):
    return [json.loads(line) for line in (tmp_path / "bin" / "calls.jsonl").read_text().splitlines()]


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
    first, second = calls(tmp_path)
    assert first[:5] == ["sim", "studies/crossings_sky130.toml", "osc", "startup", "hold"]
    assert second[:3] == ["sim", "studies/crossings_sky130.toml", "hold"]
    assert "The latest first edge that meets the row is 31.20 us" in report.read_text()
    assert ".. list-table:: startup bench at the points of startup_between," in report.read_text()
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


PRINTED = """\
hold ff_slow_passives_hot ramp_us=1 vdd=1.62: su_rest_v=0.0056607, h_least_pct=99.952, late_edges=29
hold ff_slow_passives_hot ramp_us=1 vdd=1.98: su_rest_v=0.20944, h_least_pct=99.835, late_edges=28
hold ff_slow_passives_hot ramp_us=1 vdd=1.98 mismatch: su_rest_v=0.091927..0.34377(sigma 0.178), \
h_least_pct=98.353..99.951(sigma 1.13), late_edges=28..29(sigma 0.707)
row hold_su, missed on the schematic: 0.20944 V (at least -0.05, at most 0.05) at ff_slow_passives_hot ramp_us=1 \
vdd=1.98; 2 values from 0.0056607 to 0.20944, 1 outside
"""


def test_parse_reads_the_hold_lines_apart_from_the_sampled_ones():
    sampled = crossings.parse_sampled(PRINTED)
    assert sampled == {("hold", "ff_slow_passives_hot", "ramp_us=1 vdd=1.98 mismatch"): {
        "su_rest_v": (0.091927, 0.34377), "h_least_pct": (98.353, 99.951), "late_edges": (28, 29)}}
    runs = crossings.parse(output() + PRINTED.replace("ff_slow_passives_hot", "hot"), ["hot", "cold"])
    assert runs[("hold", "hot", "ramp_us=1 vdd=1.98")] == {"su_rest_v": 0.20944, "h_least_pct": 99.835,
                                                            "late_edges": 28}
    assert not [key for key in runs if "mismatch" in key[2]]


@pytest.mark.parametrize("value", ["none", "0.09..0.3.4(sigma 0.1)", "0.09..(sigma 0.1)", "1...2(sigma 0.1)",
                                   "0.09..0.34(sigma)", "x..0.34(sigma 0.1)"])
def test_a_garbled_range_is_no_figure(value):
    sampled = crossings.parse_sampled(MISMATCH.replace("0.0056607..0.020944(sigma 0.00412)", value))
    figures = sampled[("hold", "ff_slow_passives_hot", "ramp_us=1 vdd=1.98 mismatch")]
    assert "su_rest_v" not in figures and figures["late_edges"] == (28, 29)


def test_a_range_without_its_spread_fails():
    with pytest.raises(crossings.StudyError, match="cannot read 0.09..0.34 as a number"):
        crossings.parse_sampled(MISMATCH.replace("0.0056607..0.020944(sigma 0.00412)", "0.09..0.34"))


def test_equal_samples_give_one_value():
    sampled = crossings.parse_sampled(MISMATCH.replace("28..29(sigma 0.707)", "28"))
    assert sampled[("hold", "ff_slow_passives_hot", "ramp_us=1 vdd=1.98 mismatch")]["late_edges"] == (28, 28)


def hold_report(hold=None, mismatch=MISMATCH):
    found = crossings.read_study("sky130")
    printed = sim_output(hold=hold, mismatch=mismatch)
    runs = crossings.parse(printed, [corner["name"] for corner in found["corners"]])
    runs |= crossings.parse_sampled(printed)
    return crossings.report(found, runs, "x", "abc", crossings.read_hold("sky130"), "y")


@pytest.mark.parametrize("figures, row", [
    ("su_rest_v=0.0501, h_least_pct=99.92, late_edges=38", "hold_su"),
    ("su_rest_v=0.0499, h_least_pct=99.92, late_edges=38", None),
    ("su_rest_v=-0.0501, h_least_pct=99.92, late_edges=38", "hold_su"),
    ("su_rest_v=-0.0499, h_least_pct=99.92, late_edges=38", None),
    ("su_rest_v=0.0172, h_least_pct=89.99, late_edges=38", "hold_h"),
    ("su_rest_v=0.0172, h_least_pct=90.01, late_edges=38", None),
    ("su_rest_v=0.0172, h_least_pct=99.92, late_edges=1", "hold_edges"),
    ("su_rest_v=0.0172, h_least_pct=99.92, late_edges=2", None),
    ("su_rest_v=0.0172, h_least_pct=99.92", "hold_edges"),
    ("su_rest_v=none, h_least_pct=99.92, late_edges=38", "hold_su"),
])
def test_a_nominal_hold_figure_past_its_limit_is_missed(figures, row):
    text, misses = hold_report({("sf", "1.98"): figures})
    assert misses == ([f"{row} at sf, 1.98 V, 1 us ramp"] if row else [])
    assert ("The hold rows are missed or give no figure for: " in text) == bool(row)


@pytest.mark.parametrize("ranges, row", [
    ("su_rest_v=0.0056607..0.0501(sigma 0.01), h_least_pct=98.353..99.951(sigma 1.13), late_edges=28", "hold_su_mc"),
    ("su_rest_v=0.0056607..0.0499(sigma 0.01), h_least_pct=98.353..99.951(sigma 1.13), late_edges=28", None),
    ("su_rest_v=-0.0501..0.02(sigma 0.01), h_least_pct=98.353..99.951(sigma 1.13), late_edges=28", "hold_su_mc"),
    ("su_rest_v=-0.0499..0.02(sigma 0.01), h_least_pct=98.353..99.951(sigma 1.13), late_edges=28", None),
    ("su_rest_v=0.0172, h_least_pct=89.99..99.951(sigma 1.13), late_edges=28", "hold_h_mc"),
    ("su_rest_v=0.0172, h_least_pct=90.01..99.951(sigma 1.13), late_edges=28", None),
    ("su_rest_v=0.0172, h_least_pct=98.353..99.951(sigma 1.13), late_edges=1..29(sigma 0.7)", "hold_edges_mc"),
    ("su_rest_v=0.0172, h_least_pct=98.353..99.951(sigma 1.13), late_edges=2..29(sigma 0.7)", None),
    ("su_rest_v=0.0172, h_least_pct=98.353..99.951(sigma 1.13), late_edges=1", "hold_edges_mc"),
    ("su_rest_v=0.0172, h_least_pct=98.353..99.951(sigma 1.13)", "hold_edges_mc"),
])
def test_a_sampled_range_past_its_limit_is_missed(ranges, row):
    text, misses = hold_report(mismatch=f"hold ff_slow_passives_hot ramp_us=1 vdd=1.98 mismatch: {ranges}")
    assert misses == ([f"{row} at ff_slow_passives_hot, 1.98 V, 1 us ramp, 30 samples"] if row else [])


def test_report_gives_the_hold_table_and_the_sampled_ranges():
    text, misses = hold_report({("ff_slow_passives_hot", "1.98"): "su_rest_v=0.20944, h_least_pct=99.835, "
                                                                  "late_edges=28"})
    assert "Run: ``x`` and ``y`` at commit abc," in text
    assert ".. list-table:: hold bench, SU (V) / least H (%) / late edges" in text
    assert "   * - Corner\n     - 1.62 V, 1 us ramp\n     - 1.98 V, 1 us ramp\n" in text
    assert "   * - ff_slow_passives_hot\n     - 0.0172 / 99.92 / 38\n     - 0.2094 / 99.83 / 28\n" in text
    assert text.index("list-table:: startup bench") < text.index("list-table:: hold bench")
    assert ("Over 30 mismatch samples at ff_slow_passives_hot, 1.98 V and a 1 us ramp, the ranges are: "
            "SU 0.0056607 to 0.020944 V, least H 98.353 to 99.951 %, late edges 28 to 29.") in text
    assert misses == ["hold_su at ff_slow_passives_hot, 1.98 V, 1 us ramp"]


def test_a_missing_hold_line_is_missed(tmp_path, monkeypatch):
    status, report = run_main(tmp_path, monkeypatch, sim_output(hold={("fs", "1.62"): None}), 0)
    text = report.read_text()
    assert status == 1 and "   * - fs\n     - none / none / none\n     - 0.0172 / 99.92 / 38\n" in text
    assert ("The hold rows are missed or give no figure for: hold_su at fs, 1.62 V, 1 us ramp; hold_h at fs, "
            "1.62 V, 1 us ramp; hold_edges at fs, 1.62 V, 1 us ramp.") in text


def test_a_missing_mismatch_line_is_missed(tmp_path, monkeypatch):
    put_stub(tmp_path, monkeypatch, sim_output(), 0)
    case = json.loads((tmp_path / "bin" / "case.json").read_text())
    case["sampled"] = {"printed": sim_output(mismatch=None), "code": 0}
    (tmp_path / "bin" / "case.json").write_text(json.dumps(case))
    report = tmp_path / "crossings.rst"
    assert crossings.main(["--out", str(tmp_path / "run"), "--report", str(report)]) == 1
    text = report.read_text()
    assert "Over 30 mismatch samples" not in text
    assert "hold_h_mc at ff_slow_passives_hot, 1.98 V, 1 us ramp, 30 samples" in text


@pytest.mark.parametrize("value, listed", [("0.0056607..0.02.9(sigma 0.004)", True), ("0.0056607..0.02.9", False)])
def test_a_garbled_mismatch_range_fails(tmp_path, monkeypatch, capsys, value, listed):
    printed = sim_output(mismatch=MISMATCH.replace("0.0056607..0.020944(sigma 0.00412)", value))
    status, report = run_main(tmp_path, monkeypatch, printed, 0)
    assert status == 1
    if listed:
        assert "hold_su_mc at ff_slow_passives_hot, 1.98 V, 1 us ramp, 30 samples" in report.read_text()
    else:
        assert "crossings: cannot read 0.0056607..0.02.9 as a number" in capsys.readouterr().err


def put_sampled(tmp_path, printed, code):
    case = json.loads((tmp_path / "bin" / "case.json").read_text())
    (tmp_path / "bin" / "case.json").write_text(json.dumps(dict(case, sampled={"printed": printed, "code": code})))


def test_main_runs_both_commands_and_reuses_both(tmp_path, monkeypatch):
    root = kit_root(tmp_path, monkeypatch)
    put_stub(tmp_path, monkeypatch, sim_output(mismatch=None), 1)
    put_sampled(tmp_path, sim_output(hold={("ff_slow_passives_hot", "1.98"): "su_rest_v=0.9"}), 1)
    assert crossings.main(["--jobs", "3"]) == 0
    names = ",".join(corner["name"] for corner in crossings.read_study("sky130")["corners"])
    assert calls(tmp_path) == [
        ["sim", "studies/crossings_sky130.toml", "osc", "startup", "hold", "--schematic", "--samples", "0",
         "--corner", names, "-j", "3", "--out", "build/crossings/sky130"],
        ["sim", "studies/crossings_sky130.toml", "hold", "--schematic", "--corner", "ff_slow_passives_hot", "-j",
         "3", "--out", "build/crossings/sky130/mismatch"]]
    out = root / "build" / "crossings" / "sky130"
    assert all((folder / name).exists() for folder in (out, out / "mismatch")
               for name in ("sim.txt", "commit.txt", "exit.txt"))
    text = (root / "doc" / "crossings_sky130.rst").read_text()
    assert "least H 98.353 to 99.951 %" in text and "0.9000" not in text
    put_stub(tmp_path, monkeypatch, "", 2)
    (root / "doc" / "crossings_sky130.rst").unlink()
    assert crossings.main(["--reuse", "--jobs", "3"]) == 0
    assert len(calls(tmp_path)) == 2 and (root / "doc" / "crossings_sky130.rst").read_text() == text
    (out / "mismatch" / "sim.txt").unlink()
    assert crossings.main(["--reuse"]) == 1


@pytest.mark.parametrize("printed, code", [
    (sim_output(), 2), (sim_output(closing=""), 1), (sim_output(closing=""), 143),
], ids=["code", "no_closing", "killed"])
def test_main_fails_when_the_sampled_run_fails(tmp_path, monkeypatch, capsys, printed, code):
    put_stub(tmp_path, monkeypatch, sim_output(), 0)
    put_sampled(tmp_path, printed, code)
    report = tmp_path / "crossings.rst"
    assert crossings.main(["--out", str(tmp_path / "run"), "--report", str(report)]) == 1
    assert "crossings: signoff sim exited with" in capsys.readouterr().err and not report.exists()
    assert len(calls(tmp_path)) == 2


def test_main_runs_no_sampled_run_after_a_failed_first(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, sim_output(), 2)[0] == 1
    assert len(calls(tmp_path)) == 1


def test_sg13g2_runs_no_hold_bench(tmp_path, monkeypatch):
    root = kit_root(tmp_path, monkeypatch)
    assert crossings.read_hold("sg13g2") is None
    put_stub(tmp_path, monkeypatch, sim_output(kit="sg13g2") + PRINTED, 1)
    assert crossings.main(["--kit", "sg13g2"]) == 0
    assert len(calls(tmp_path)) == 1 and "hold" not in calls(tmp_path)[0]
    assert not (root / "build" / "crossings" / "sg13g2" / "mismatch").exists()
    text = (root / "doc" / "crossings_sg13g2.rst").read_text()
    assert "hold" not in text and "``signoff sim studies/crossings_sg13g2.toml osc startup --schematic" in text
    assert crossings.read_startup("sg13g2") == [] and "startup bench at the points of" not in text


HOLD_SU = 'name = "hold_su"\nfigure = "hold.su_rest_v"\nmin = -0.05\nmax = 0.05\n'
SKY130 = ROOT / "studies" / "crossings_sky130.toml"


def test_hold_limits_come_from_the_crossings_file(tmp_path, monkeypatch):
    assert HOLD_SU in SKY130.read_text()
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sky130.toml": SKY130.read_text().replace(
        HOLD_SU, HOLD_SU.replace("max = 0.05", "max = 0.017"))})
    _, misses = hold_report()
    assert len(misses) == 16 and misses[0] == "hold_su at ss_cold_low, 1.62 V, 1 us ramp"


@pytest.mark.parametrize("old, new, count, words", [
    (HOLD_SU, HOLD_SU.replace("min = -0.05\nmax = 0.05\n", ""), 1, "the hold_su row of .* sets no min or max"),
    (HOLD_SU, HOLD_SU.replace("max = 0.05", 'max = "0.05"'), 1, "the hold_su row of .* sets no min or max"),
    ('corners = ["ff_slow_passives_hot"]\nreason', "reason", 1, "the hold_su_mc row of .* names no corner"),
    ("at = {vdd = [1.62, 1.98], ramp_us = 1}", "at = {ramp_us = 1}", 1, "the hold_su row of .* sets no vdd"),
    ('figure = "hold.', 'figure = "other.', -1, "defines a hold bench but no row on it"),
], ids=["no_limit", "text_limit", "no_corner", "no_vdd", "no_row"])
def test_hold_rows_must_give_limits_corners_and_supplies(tmp_path, monkeypatch, old, new, count, words):
    assert old in SKY130.read_text()
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sky130.toml": SKY130.read_text().replace(old, new, count)})
    with pytest.raises(crossings.StudyError, match=words):
        crossings.read_hold("sky130")


BETWEEN = 'name = "startup_between"\nfigure = "startup.first_edge_us"\nmax = 50\n'
BETWEEN_AT = "at = {vdd = [1.70, 1.80, 1.86, 1.90, 1.94], ramp_us = 1}"


def between_report(between=None):
    found = crossings.read_study("sky130")
    printed = sim_output(between=between)
    runs = crossings.parse(printed, [corner["name"] for corner in found["corners"]])
    return crossings.report(found, runs, "x", "abc", startup=crossings.read_startup("sky130"))


def test_sky130_reads_its_startup_row_between_the_supplies():
    assert BETWEEN in SKY130.read_text() and BETWEEN_AT in SKY130.read_text()
    (row,) = crossings.read_startup("sky130")
    assert (row["name"], row["figure"], row["max"], "min" in row) == ("startup_between", "startup.first_edge_us",
                                                                       50, False)
    assert row["points"] == [("1", "1.7"), ("1", "1.8"), ("1", "1.86"), ("1", "1.9"), ("1", "1.94")]


@pytest.mark.parametrize("corner", ["ff_slow_passives_hot", "sf"])
@pytest.mark.parametrize("first, missed", [("50.01", True), ("49.99", False)])
def test_an_in_between_first_edge_past_the_limit_is_missed(corner, first, missed):
    text, misses = between_report({(corner, "1.9"): f"first_edge_us={first}, period_us=14.2, settle_us=48.5"})
    where = f"{corner}, 1.9 V, 1 us ramp"
    assert misses == ([f"startup_between at {where}"] if missed else [])
    assert f"   * - {corner}\n     - 1.9\n     - {first} / 48.50 / 14.20\n" in text
    assert ("Those rows are missed or give no figure for: startup_between at " in text) == missed
    latest = "31.20 us, at ss_cold_low, 1.7 V, 1 us ramp" if missed else f"49.99 us, at {where}"
    assert f"The latest first edge that meets the startup_between row is {latest}." in text


@pytest.mark.parametrize("figures", [None, "period_us=14.2, settle_us=48.5", "first_edge_us=none, period_us=14.2"],
                         ids=["no_line", "no_figure", "none"])
def test_a_missing_in_between_first_edge_is_missed(tmp_path, monkeypatch, figures):
    status, report = run_main(tmp_path, monkeypatch, sim_output(between={("fs", "1.86"): figures}), 0)
    text = report.read_text()
    assert status == 1 and "   * - fs\n     - 1.86\n     - none / " in text
    assert "Those rows are missed or give no figure for: startup_between at fs, 1.86 V, 1 us ramp." in text


def test_a_garbled_in_between_line_fails(tmp_path, monkeypatch, capsys):
    printed = sim_output(between={("fs", "1.86"): "first_edge_us=4.9.1, period_us=14.2, settle_us=48.5"})
    status, report = run_main(tmp_path, monkeypatch, printed, 0)
    assert status == 1 and not report.exists()
    assert "crossings: cannot read 4.9.1 as a number" in capsys.readouterr().err


@pytest.mark.parametrize("late, early", [(("ff_slow_passives_hot", "1.9"), ("sf", "1.7")),
                                         (("sf", "1.7"), ("ff_slow_passives_hot", "1.9"))],
                         ids=["hot_late", "sf_late"])
def test_report_names_the_latest_in_between_first_edge_either_way(late, early):
    text, misses = between_report({late: "first_edge_us=48.5, period_us=14.2, settle_us=48.5",
                                   early: "first_edge_us=47.2, period_us=14.2, settle_us=48.5"})
    assert not misses
    assert (f"The latest first edge that meets the startup_between row is 48.50 us, at {late[0]}, {late[1]} V, "
            "1 us ramp.") in text
    assert "The latest first edge that meets the row is 31.20 us, at ss_cold_low, 1.62 V, 1 us ramp." in text


PERIOD_ROW = """
[[spec]]
name = "startup_period"
figure = "startup.period_us"
min = 10
unit = "us"
about = "settled period after a slow ramp"
at = {vdd = 1.84, ramp_us = 100}
"""


@pytest.mark.parametrize("period, missed", [("9.99", True), ("10.01", False)])
def test_a_second_startup_row_gets_its_own_points_and_limit(tmp_path, monkeypatch, period, missed):
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sky130.toml": SKY130.read_text() + PERIOD_ROW})
    text, misses = between_report({("sf", "1.84"): f"first_edge_us=51.0, period_us={period}, settle_us=28.3"})
    assert misses == (["startup_period at sf, 1.84 V, 100 us ramp"] if missed else [])
    assert ".. list-table:: startup bench at the points of startup_between, startup_period," in text
    assert "   * - Corner\n     - Supply (V)\n     - Ramp 1 us\n     - Ramp 100 us\n" in text
    assert "   * - sf\n     - 1.84\n     -\n     - 51.00 / 28.30 / " in text
    assert "   * - sf\n     - 1.7\n     - 31.20 / 28.30 / 10.40\n     -\n" in text
    assert "meets the startup_period row" not in text


@pytest.mark.parametrize("old, new, words", [
    (BETWEEN, BETWEEN.replace("max = 50\n", ""), "the startup_between row of .* sets no min or max"),
    (BETWEEN, BETWEEN.replace("max = 50", 'max = "50"'), "the startup_between row of .* sets no min or max"),
    (BETWEEN_AT, "at = {ramp_us = 1}", "the startup_between row of .* sets no vdd"),
    (BETWEEN_AT, "at = {vdd = [1.70, 1.80, 1.86, 1.90, 1.94]}", "the startup_between row of .* sets no ramp_us"),
    (BETWEEN, BETWEEN + "samples = 30\n", "the startup_between row of .* has samples"),
], ids=["no_limit", "text_limit", "no_vdd", "no_ramp", "samples"])
def test_startup_rows_must_give_limits_and_supplies(tmp_path, monkeypatch, capsys, old, new, words):
    kit_root(tmp_path, monkeypatch, {"studies/crossings_sky130.toml": SKY130.read_text().replace(old, new)})
    with pytest.raises(crossings.StudyError, match=words):
        crossings.read_startup("sky130")
    argv = put_stub(tmp_path, monkeypatch, sim_output(kit="sg13g2"), 0)
    assert crossings.main([]) == 1 and not argv.exists()
    assert capsys.readouterr().err.startswith("crossings: the startup_between row of ")
