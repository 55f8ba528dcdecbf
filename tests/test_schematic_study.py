import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hawkwake.sizing.sweep import SweepError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("schematic_study",
                                              ROOT / "studies" / "schematic_sky130.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

VDD = 1.8
PERIOD = 10e-6
HIGH = 4e-6
DELAY = 0.4e-6
VTH = 0.38
DIP = 0.015


def wave(path, periods=8, stop_after=None, swap=False, current=0.75e-6):
    """CLK high for HIGH of each PERIOD, from 1 us; capacitor A ramps from -DIP while CLK
    is high and crosses VTH DELAY before each rising edge."""
    time = np.arange(0, periods * PERIOD, 2e-9)
    phase = (time - 1e-6) % PERIOD
    high = (phase < HIGH) & (time >= 1e-6)
    if swap:
        high = ~high & (time >= 1e-6)
    if stop_after is not None:
        high &= time < stop_after
    clk = np.where(high, VDD, 0.0)
    ramp = PERIOD - HIGH
    since = (phase - HIGH) % PERIOD
    capacitor = np.where(since < ramp, -DIP + (VTH + DIP) * since / (ramp - DELAY), 0.0)
    output = np.where(capacitor > VTH, 0.6, 0.01)
    stage = np.where(capacitor > VTH, 0.02, VDD)
    data = np.column_stack([time, clk, np.full_like(time, -current), capacitor,
                            np.full_like(time, VTH), output, stage])
    np.savetxt(path, data)
    return path


def test_known_clock_reads_its_period_duty_current_delay_and_dip(tmp_path):
    figures = study.figures(wave(tmp_path / "wave.dat"), VDD)
    assert figures["freq_khz"] == pytest.approx(1e-3 / PERIOD, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(100 * HIGH / PERIOD, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(0.75, rel=1e-3)
    assert figures["t_d_us"] == pytest.approx(1e6 * DELAY, rel=2e-2)
    assert figures["vth_mv"] == pytest.approx(1e3 * VTH, rel=1e-3)
    assert figures["dip_mv"] == pytest.approx(1e3 * DIP, rel=2e-2)
    assert figures["static_ua"] == pytest.approx(0.75, rel=1e-3)
    assert figures["output_peak_mv"] == pytest.approx(600)
    assert figures["stage_low_mv"] == pytest.approx(20)


def test_swapped_edges_read_the_other_duty(tmp_path):
    figures = study.figures(wave(tmp_path / "wave.dat", swap=True), VDD)
    assert figures["duty_pct"] == pytest.approx(100 - 100 * HIGH / PERIOD, rel=1e-3)


def test_a_stopped_clock_gives_no_figure(tmp_path):
    with pytest.raises(SweepError, match="too few"):
        study.figures(wave(tmp_path / "wave.dat", stop_after=3.5 * PERIOD), VDD)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1.8 x\n")
    with pytest.raises(ValueError):
        study.figures(path, VDD)


def test_missing_vectors_fail(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1.8 0 0 0.38\n1e-9 1.8 0 0 0.38\n")
    with pytest.raises(SweepError, match="columns"):
        study.figures(path, VDD)
