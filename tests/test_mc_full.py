import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import mc_full  # noqa: E402

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


def test_sample_frequency_reads_one_figure():
    assert mc_full.sample_frequency("freq_khz = 96.5\nduty_pct = 50\n") == 96.5
    assert mc_full.sample_frequency("measure: the clock made 0 rising edges\n") is None


@pytest.mark.parametrize("log, value", [("freq_khz = 1e-09\n", 1e-09), ("freq_khz = 0\n", None),
                                        ("freq_khz = -0\n", None)], ids=["tiny", "zero", "minus_zero"])
def test_zero_frequency_is_past_the_limit(log, value):
    if value is None:
        with pytest.raises(mc_full.StudyError, match="not a positive number"):
            mc_full.sample_frequency(log)
    else:
        assert mc_full.sample_frequency(log) == value


@pytest.mark.parametrize("log, words", [
    ("freq_khz = 96.5\nfreq_khz = 97\n", "2 frequencies"),
    ("freq_khz = 9x6\n", "not a number"),
    ("freq_khz = -96.5\n", "not a positive number"),
    ("freq_khz = nan\n", "not a positive number"),
])
def test_garbled_sample_fails(log, words):
    with pytest.raises(mc_full.StudyError, match=words):
        mc_full.sample_frequency(log)


@pytest.mark.parametrize("samples, worst", [
    ({1: 100.0, 2: 90.0, 3: 104.0}, 2),
    ({1: 100.0, 2: 110.0, 3: 96.0}, 2),
])
def test_worst_is_the_farthest_either_way(samples, worst):
    figures = mc_full.statistics(samples)
    assert figures["worst"] == worst


def test_statistics_by_hand():
    figures = mc_full.statistics({1: 99.0, 2: 101.0, 3: None})
    assert figures["mean"] == 100.0
    assert figures["sigma"] == pytest.approx(2 ** 0.5, rel=1e-12)
    assert figures["spread"] == pytest.approx(2 ** 0.5 / 100, rel=1e-12)
    assert figures["stopped"] == [3] and figures["count"] == 3


@pytest.mark.parametrize("samples", [{}, {1: 100.0, 2: None}])
def test_too_few_samples_fail(samples):
    with pytest.raises(mc_full.StudyError):
        mc_full.statistics(samples)


def test_run_folder_counts_a_missing_sample_as_stopped(tmp_path):
    for number, text in ((1, "freq_khz = 99\n"), (2, "freq_khz = 101\n")):
        Path(tmp_path, f"tt_sample_{number}").mkdir()
        Path(tmp_path, f"tt_sample_{number}", "post.log").write_text(text)
    found = mc_full.read_run(tmp_path, samples=3)
    assert found == {1: 99.0, 2: 101.0, 3: None}
    text = mc_full.report(mc_full.statistics(found), "signoff sim x", "abc1234", "sky130", TT)
    assert "1 (3)" in text and "sample 1, 99.000 kHz" in text and "abc1234" in text


def test_report_gives_the_row_samples_when_asked():
    figures = mc_full.statistics({1: 99.0, 2: 101.0, 3: 100.0})
    first = mc_full.statistics({1: 99.0, 2: 101.0})
    assert "samples 1 to 30 alone" in mc_full.report(figures, "x", "abc", "sky130", TT, first)
    assert "samples 1 to 30" not in mc_full.report(figures, "x", "abc", "sky130", TT)


# figures that round to those of doc/mc_full_sky130.rst, and the words it was committed with at 67478dc
COMMITTED = {"count": 300, "mean": 96.8364, "sigma": 1.2531, "spread": 0.012940, "worst": 218,
             "worst_khz": 100.1236, "stopped": []}
COMMITTED_COMMAND = ("signoff sim signoff/wakeosc_sky130.toml osc --schematic --corner tt --samples 300 -j 4 "
                     "--out build/mc_full/sky130")
COMMITTED_TEXT = """\
Monte Carlo over 300 samples (SKY130 schematic)
===============================================

Run: ``signoff sim signoff/wakeosc_sky130.toml osc --schematic --corner tt --samples 300 -j 4 --out \
build/mc_full/sky130`` at commit 67478dc, written by ``make mc-full`` (studies/mc_full.py). Each sample is one of \
sign-off's fixed-seed mismatch draws on the osc bench at tt, 1.8 V and 27 C; the samples of the mc row are the \
first 30 of these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples run
     - 300
   * - Mean frequency
     - 96.836 kHz
   * - Sigma
     - 1.253 kHz
   * - Sigma / mean
     - 1.294 % (the mc row allows 3 %)
   * - Sample farthest from the mean
     - sample 218, 100.124 kHz (+3.39 %)
   * - Samples that did not oscillate
     - 0 (none)
   * - Sigma / mean of samples 1 to 30 alone
     - 1.264 %, to compare with the mc row of sign-off
"""


def test_report_keeps_the_sky130_words():
    text = mc_full.report(COMMITTED, COMMITTED_COMMAND, "67478dc", "sky130", mc_full.typical_corner("sky130"),
                          {"spread": 0.012640})
    assert text == COMMITTED_TEXT


def test_report_names_the_kit():
    corner = mc_full.typical_corner("sg13g2")
    text = mc_full.report(COMMITTED, "signoff sim signoff/wakeosc_sg13g2.toml x", "abc", "sg13g2", corner)
    title, rule = text.splitlines()[:2]
    assert title == "Monte Carlo over 300 samples (SG13G2 schematic)" and rule == "=" * len(title)
    assert "written by ``make mc-full KIT=sg13g2``" in text and "at tt, 1.2 V and 27 C;" in text
    assert "SKY130" not in text and "1.8 V" not in text


@pytest.mark.parametrize("kit, vdd", [("sky130", 1.8), ("sg13g2", 1.2)])
def test_typical_corner_comes_through_the_includes(kit, vdd):
    corner = mc_full.typical_corner(kit)
    assert (corner["name"], corner["vdd"], corner["temp"]) == ("tt", vdd, 27)


def kit_root(tmp_path, monkeypatch, files=None):
    """A copy of the signoff folder under tmp_path/root, with files put in, as the study's root."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "doc").mkdir()
    for name, text in (files or {}).items():
        if text is None:
            (root / name).unlink()
        else:
            (root / name).write_text(text)
    monkeypatch.setattr(mc_full, "ROOT", root)
    return root


LIMITS = 'kind = "analog"\nkit = "ihp-sg13g2"\n'


@pytest.mark.parametrize("limits, words", [
    (LIMITS + '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\n', "0 tt corners"),
    (LIMITS + '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n' * 2, "2 tt corners"),
    (LIMITS + '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n', "gives no vdd or temp"),
    (LIMITS + '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.2"\ntemp = 27\n', "gives no vdd or temp"),
], ids=["none", "two", "no_vdd", "text_vdd"])
def test_typical_corner_must_be_one_with_its_supply(tmp_path, monkeypatch, limits, words):
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml": limits})
    with pytest.raises(mc_full.StudyError, match=words):
        mc_full.typical_corner("sg13g2")


def test_include_loop_fails(tmp_path, monkeypatch):
    kit_root(tmp_path, monkeypatch, {"signoff/wakeosc_sg13g2.limits.toml":
                                     'include = "signoff/wakeosc_sg13g2.toml"\n'})
    with pytest.raises(mc_full.StudyError, match="signoff/wakeosc_sg13g2.toml includes itself through "
                                                 "signoff/wakeosc_sg13g2.limits.toml"):
        mc_full.read_tables("signoff/wakeosc_sg13g2.toml")


def test_include_list_is_followed(tmp_path, monkeypatch):
    root = kit_root(tmp_path, monkeypatch, {"signoff/extra.toml": "[[corner]]\nname = \"extra\"\n"})
    (root / "signoff" / "top.toml").write_text('include = ["signoff/extra.toml", "signoff/wakeosc_sg13g2.toml"]\n')
    tables = mc_full.read_tables("signoff/top.toml")
    assert [table.get("kit") for table in tables] == [None, None, None, "ihp-sg13g2"]
    assert "library" in tables[2]
    assert tables[1]["corner"][0]["name"] == "extra"


STUB = """
import json
import sys
from pathlib import Path

case = json.loads(Path(sys.argv[0]).with_name("case.json").read_text())
Path(sys.argv[0]).with_name("argv.json").write_text(json.dumps(sys.argv[1:]))
out = Path(sys.argv[sys.argv.index("--out") + 1])
for number, log in case["logs"].items():
    folder = out / "spec" / "osc" / f"tt_sample_{number}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(log)
print(case["printed"])
sys.exit(case["code"])
"""

PRINTED = ("osc tt mismatch: freq_khz=99.7..100.3(sigma 0.2), duty_pct=49.99\n"
           "row mc, met on the schematic: 0.002 (at most 0.03) at tt, sigma/mean of 300 samples\n"
           "Not a sign-off. Schematic of wakeosc; runs in build/mc_full/sky130/spec")


def frequencies(mean=100.0):
    """300 figures within 0.3 % of the mean."""
    return {number: mean * (1 + 0.003 * ((number % 7) - 3) / 3) for number in range(1, mc_full.SAMPLES + 1)}


def put_stub(tmp_path, monkeypatch, logs, code=0, printed=PRINTED):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "case.json").write_text(json.dumps({"logs": logs, "code": code, "printed": printed}))
    stub = folder / "signoff"
    stub.write_text(f"#!{sys.executable}\n{STUB}")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder / "argv.json"


def run_main(tmp_path, monkeypatch, logs, code=0, printed=PRINTED):
    argv = put_stub(tmp_path, monkeypatch, logs, code, printed)
    report = tmp_path / "mc_full.rst"
    status = mc_full.main(["--out", str(tmp_path / "run"), "--report", str(report)])
    return status, report, json.loads(argv.read_text())


def logs_of(found):
    return {str(number): f"freq_khz = {value!r}\nduty_pct = 49.99\n" for number, value in found.items()}


def test_main_passes_a_steady_run(tmp_path, monkeypatch):
    committed = (ROOT / "doc" / "mc_full_sky130.rst").stat().st_mtime_ns
    status, report, argv = run_main(tmp_path, monkeypatch, logs_of(frequencies()))
    assert status == 0
    assert argv[:3] == ["sim", "signoff/wakeosc_sky130.toml", "osc"] and argv[argv.index("--samples") + 1] == "300"
    assert "     - 300\n" in report.read_text() and "     - 0 (none)" in report.read_text()
    assert (ROOT / "doc" / "mc_full_sky130.rst").stat().st_mtime_ns == committed


@pytest.mark.parametrize("code", [1, 2])
def test_main_fails_when_signoff_sim_fails(tmp_path, monkeypatch, capsys, code):
    status, report, _ = run_main(tmp_path, monkeypatch, logs_of(frequencies()), code=code)
    assert status == 1 and f"signoff sim exited with {code}" in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("log", ["measure: the clock made 0 rising edges, so fewer than 3 whole periods\n", None],
                         ids=["no_figure", "no_log"])
def test_main_fails_when_a_sample_stops(tmp_path, monkeypatch, log):
    logs = logs_of(frequencies())
    if log is None:
        del logs["17"]
    else:
        logs["17"] = log
    status, report, _ = run_main(tmp_path, monkeypatch, logs)
    assert status == 1 and "     - 1 (17)" in report.read_text()


def test_main_fails_on_a_frequency_of_zero(tmp_path, monkeypatch, capsys):
    logs = logs_of(frequencies(0.001))
    logs["17"] = "freq_khz = 0\n"
    status, report, _ = run_main(tmp_path, monkeypatch, logs)
    assert status == 1 and "the frequency 0 is not a positive number" in capsys.readouterr().err
    assert not report.exists()


def test_main_passes_a_small_positive_frequency(tmp_path, monkeypatch):
    status, report, _ = run_main(tmp_path, monkeypatch, logs_of(frequencies(0.001)))
    assert status == 0 and "Mean frequency\n     - 0.001 kHz" in report.read_text()


def test_main_runs_the_kit_given(tmp_path, monkeypatch):
    root = kit_root(tmp_path, monkeypatch)
    argv = put_stub(tmp_path, monkeypatch, logs_of(frequencies()))
    assert mc_full.main(["--kit", "sg13g2", "--jobs", "3"]) == 0
    assert json.loads(argv.read_text()) == ["sim", "signoff/wakeosc_sg13g2.toml", "osc", "--schematic", "--corner",
                                            "tt", "--samples", "300", "-j", "3", "--out", "build/mc_full/sg13g2"]
    text = (root / "doc" / "mc_full_sg13g2.rst").read_text()
    assert text.startswith("Monte Carlo over 300 samples (SG13G2 schematic)\n") and "1.2 V and 27 C" in text
    assert (root / "build" / "mc_full" / "sg13g2" / "commit.txt").exists()
    assert not (root / "doc" / "mc_full_sky130.rst").exists()


def test_main_rejects_an_unknown_kit(tmp_path, monkeypatch, capsys):
    argv = put_stub(tmp_path, monkeypatch, logs_of(frequencies()))
    with pytest.raises(SystemExit) as stop:
        mc_full.main(["--kit", "nokit", "--out", str(tmp_path / "run"), "--report", str(tmp_path / "x.rst")])
    assert stop.value.code == 2 and "invalid choice: 'nokit'" in capsys.readouterr().err
    assert not argv.exists()


@pytest.mark.parametrize("files, words", [
    ({"signoff/wakeosc_sg13g2.toml": None}, "there is no signoff/wakeosc_sg13g2.toml"),
    ({"signoff/wakeosc_sg13g2.limits.toml": None}, "there is no signoff/wakeosc_sg13g2.limits.toml"),
    ({"signoff/wakeosc_sg13g2.limits.toml": "[[corner]\n"}, "line 1"),
], ids=["no_config", "no_limits", "garbled"])
def test_main_fails_before_the_run_on_a_kit_it_cannot_read(tmp_path, monkeypatch, capsys, files, words):
    root = kit_root(tmp_path, monkeypatch, files)
    argv = put_stub(tmp_path, monkeypatch, logs_of(frequencies()))
    assert mc_full.main(["--kit", "sg13g2"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("mc_full: ") and words in error
    assert not argv.exists() and not (root / "doc" / "mc_full_sg13g2.rst").exists()
