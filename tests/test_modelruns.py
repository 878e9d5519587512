"""Figures that the model's block runs compute, and the model's own run files."""

import math

import pytest

from hawsegsar import blockruns
from hawsegsar.blockruns import (K_INPUTS, RAMP_SLOPE, BlockRunError, dac_level, integrate_below, sampler_frames,
                                 sampler_from_tops, settling_time_constant, timing_from_delays)
from hawsegsar.model import ModelRunError, loads_text, read_calibration, read_codes
from hawsegsar.model import Calibration


def tops_for(k, level_errors, aperture):
    """Top-plate readings of an ideal sampler: k (DAC + error - v(t + aperture))."""
    tops = []
    for level, slope, code in sampler_frames():
        tops.append(k * (dac_level(code) + level_errors[code] - (level + slope * aperture)))
    return tops


# sampler

def test_sampler_figures_come_back():
    errors = [0.001 * (code - 8) for code in range(16)]
    figures = sampler_from_tops(tops_for(0.84, errors, 150e-12))
    assert figures.k == pytest.approx(0.84, rel=1e-9)
    assert figures.aperture_delay == pytest.approx(150e-12, rel=1e-6)
    # each code's error keeps its own sign and size
    assert figures.level_errors == pytest.approx(errors, abs=1e-12)


def test_sampler_late_and_early_samples_differ_in_sign():
    assert sampler_from_tops(tops_for(0.84, [0.0] * 16, -80e-12)).aperture_delay == pytest.approx(-80e-12, rel=1e-6)


def test_sampler_that_does_not_follow_fails():
    tops = tops_for(0.84, [0.0] * 16, 0.0)
    tops[16], tops[17] = tops[17], tops[16]
    with pytest.raises(BlockRunError):
        sampler_from_tops(tops)
    with pytest.raises(BlockRunError):
        sampler_from_tops(tops[:-1])


def test_ramp_slope_is_the_tone_at_zero_crossing():
    assert RAMP_SLOPE == pytest.approx(2 * math.pi * 0.98e6 * 0.713, rel=1e-3)
    assert K_INPUTS[1] - K_INPUTS[0] == pytest.approx(0.05)


# comparator timing

def test_timing_known_answer():
    # 1 mV clocks first, then 10 mV: tau = (3 ns - 2 ns) / ln 10
    delays = [3.0e-9, 2.9e-9, 2.8e-9, 2.7e-9, 2.0e-9, 1.9e-9, 1.8e-9, 1.7e-9]
    decide, regeneration = timing_from_delays(delays, 31.25e-9)
    assert decide == pytest.approx(3.0e-9)
    assert regeneration == pytest.approx(1.0e-9 / math.log(10))


def test_timing_takes_the_slowest_in_either_order():
    delays = [2.7e-9, 2.8e-9, 2.9e-9, 3.0e-9, 1.7e-9, 1.8e-9, 1.9e-9, 2.0e-9]
    assert timing_from_delays(delays, 31.25e-9)[0] == pytest.approx(3.0e-9)
    assert timing_from_delays(list(reversed(delays[:4])) + delays[4:], 31.25e-9)[0] == pytest.approx(3.0e-9)


def test_timing_that_cannot_be_read_fails():
    with pytest.raises(BlockRunError):
        timing_from_delays([20e-9] + [2e-9] * 7, 31.25e-9)
    with pytest.raises(BlockRunError):
        timing_from_delays([1e-9] * 4 + [2e-9] * 4, 31.25e-9)
    with pytest.raises(BlockRunError):
        timing_from_delays([], 31.25e-9)


# amplifier settling

def test_settling_known_answer():
    tau = 2.2e-9
    early = 0.04 * (1 - math.exp(-10.4e-9 / tau))
    assert settling_time_constant(0.0, early, 0.04, 10.4e-9) == pytest.approx(tau, rel=1e-9)
    # a falling step gives the same tau
    assert settling_time_constant(0.04, 0.04 - early, 0.0, 10.4e-9) == pytest.approx(tau, rel=1e-9)


def test_settling_that_overshoots_or_never_moves_fails():
    with pytest.raises(BlockRunError):
        settling_time_constant(0.0, 0.05, 0.04, 10.4e-9)
    with pytest.raises(BlockRunError):
        settling_time_constant(0.0, 0.0, 0.0, 10.4e-9)


# noise integral

def test_integral_of_a_flat_density():
    frequency = [1e3, 1e6, 1e9, 1e10]
    assert integrate_below(frequency, [4.0] * 4, 5e8) == pytest.approx(4.0 * (5e8 - 1e3))


def test_integral_outside_the_sweep_fails():
    with pytest.raises(BlockRunError):
        integrate_below([1e3, 1e6], [1.0, 1.0], 1e9)


# model run files

def test_codes_read_back(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0\n512\n1023\n")
    assert read_codes(path, 3) == [0, 512, 1023]


@pytest.mark.parametrize("text", ["0\n512\n", "0\n512\n1024\n", "0\nx\n3\n", ""])
def test_short_or_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(ModelRunError):
        read_codes(path, 3)


def calibration_text(rail="0"):
    lines = [f"offset {s} {250 + s}" for s in range(8)] + [f"slope {s} {s - 4}" for s in range(8)]
    return "\n".join(lines + [f"rail {rail}"]) + "\n"


def test_calibration_read_back(tmp_path):
    path = tmp_path / "calibration"
    path.write_text(calibration_text())
    found = read_calibration(path, True)
    assert found.offsets == [250 + s for s in range(8)]
    assert found.slopes == [s - 4 for s in range(8)]
    assert found.rail == 0


@pytest.mark.parametrize("text", [calibration_text().replace("slope 7 3\n", ""), calibration_text("2"),
                                  calibration_text() + "extra line\n"])
def test_incomplete_or_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration"
    path.write_text(text)
    with pytest.raises(ModelRunError):
        read_calibration(path, True)


def test_register_writes():
    text = loads_text(Calibration([256] * 7 + [300], [0] * 7 + [-3], 0))
    words = text.split()
    assert words[7] == f"{7 << 9 | 300:04x}"
    assert words[15] == f"{15 << 9 | (-3 & 0x3f):04x}"
    assert words[-1] == "3fff" and len(words) == 17


def test_block_runs_need_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockRunError):
        blockruns.setting_from_environment()
