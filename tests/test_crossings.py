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
