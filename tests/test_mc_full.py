import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import mc_full  # noqa: E402


def test_sample_frequency_reads_one_figure():
    assert mc_full.sample_frequency("freq_khz = 96.5\nduty_pct = 50\n") == 96.5
    assert mc_full.sample_frequency("measure: the clock made 0 rising edges\n") is None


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
