import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import mc_full  # noqa: E402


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
    text = mc_full.report(mc_full.statistics(found), "signoff sim x", "abc1234")
    assert "1 (3)" in text and "sample 1, 99.000 kHz" in text and "abc1234" in text


def test_report_gives_the_row_samples_when_asked():
    figures = mc_full.statistics({1: 99.0, 2: 101.0, 3: 100.0})
    first = mc_full.statistics({1: 99.0, 2: 101.0})
    assert "samples 1 to 30 alone" in mc_full.report(figures, "x", "abc", first)
    assert "samples 1 to 30" not in mc_full.report(figures, "x", "abc")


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


def run_main(tmp_path, monkeypatch, logs, code=0, printed=PRINTED):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "case.json").write_text(json.dumps({"logs": logs, "code": code, "printed": printed}))
    stub = folder / "signoff"
    stub.write_text(f"#!{sys.executable}\n{STUB}")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    report = tmp_path / "mc_full.rst"
    status = mc_full.main(["--out", str(tmp_path / "run"), "--report", str(report)])
    return status, report, json.loads((folder / "argv.json").read_text())


def logs_of(found):
    return {str(number): f"freq_khz = {value!r}\nduty_pct = 49.99\n" for number, value in found.items()}


def test_main_passes_a_steady_run(tmp_path, monkeypatch):
    committed = (ROOT / "doc" / "mc_full_sky130.rst").stat().st_mtime_ns
    status, report, argv = run_main(tmp_path, monkeypatch, logs_of(frequencies()))
    assert status == 0
    assert argv[:3] == ["sim", mc_full.CONFIG, "osc"] and argv[argv.index("--samples") + 1] == "300"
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
