"""The sampler's levels at the fine sample: trial paths, the figures from top-plate readings, and interpolation."""

import pytest

from hawsegsar import sampler_conversion
from hawsegsar.blockruns import BlockRunError, Setting
from hawsegsar.calibration import dac_level
from hawsegsar.sampler_conversion import (conversion_from_tops, conversion_inputs, error_at, frame_clocks, run_frames,
                                          schedule, trial_path)

K = 0.83


def tops_for(k, errors=None):
    """Top-plate readings of a sampler whose error is errors.get(code, 0) at every input of that code."""
    errors = errors or {}
    return [k * (dac_level(code) - volts + errors.get(code, 0.0)) for code, volts in conversion_inputs()]


# trial paths

@pytest.mark.parametrize("code, path", [(0, [8, 4, 2, 1]), (5, [8, 4, 6, 5]), (8, [8, 12, 10, 9]),
                                        (15, [8, 12, 14, 15])])
def test_trial_path(code, path):
    assert trial_path(code) == path


def test_frame_tracks_then_tries_then_centres():
    assert frame_clocks(5) == [(1, 0, 0), (1, 0, 0), (1, 0, 0), (0, 0, 8), (0, 0, 4), (0, 0, 6), (0, 0, 5), (0, 1, 5)]


def test_inputs_sit_inside_their_codes():
    for code, volts in conversion_inputs():
        assert 0.1 * code - 0.8 < volts < 0.1 * code - 0.7


def test_schedule_steps_input_and_code_at_the_right_clocks():
    period = 20.833e-9
    text = schedule([(5, dac_level(5) + 0.025)], period)
    assert ".param period=2.0833e-08 frames=2 frame_clocks=8" in text
    # code 5 tries 8, 4, 6, 5, so coarse2 is high from clock 4 to the next frame's track
    coarse2 = next(line for line in text.splitlines() if line.startswith("v_coarse2"))
    edges = [(4, "0", "{vdd}"), (8, "{vdd}", "0"), (12, "0", "{vdd}")]
    expected = " ".join(f"{clock * period:.6g} {before} {clock * period + 100e-12:.6g} {after}"
                        for clock, before, after in edges)
    assert coarse2 == f"v_coarse2 coarse2_source 0 pwl(0 0 {expected})"
    inp = next(line for line in text.splitlines() if line.startswith("vinp_source"))
    assert f"{0.6 + (dac_level(5) + 0.025) / 2:.9g}" in inp


# figures from readings

def test_ideal_sampler_has_no_error():
    found = conversion_from_tops(conversion_inputs(), tops_for(K))
    assert found.k == pytest.approx(K, rel=1e-12)
    for code in range(16):
        assert [error for _, error in found.points[code]] == pytest.approx([0.0, 0.0], abs=1e-12)


def test_planted_errors_come_back_at_their_codes():
    found = conversion_from_tops(conversion_inputs(), tops_for(K, {3: 0.3e-3, 12: -0.2e-3}))
    assert found.k == pytest.approx(K, rel=1e-12)
    assert [error for _, error in found.points[3]] == pytest.approx([0.3e-3] * 2, abs=1e-12)
    assert [error for _, error in found.points[12]] == pytest.approx([-0.2e-3] * 2, abs=1e-12)
    assert [error for _, error in found.points[4]] == pytest.approx([0.0] * 2, abs=1e-12)


def test_points_are_sorted_by_input():
    found = conversion_from_tops(conversion_inputs(), tops_for(K))
    for code in range(16):
        assert [volts for volts, _ in found.points[code]] == pytest.approx([dac_level(code) - 0.025,
                                                                            dac_level(code) + 0.025])


def test_error_slope_inside_a_code_keeps_its_sign():
    # top reads high at the lower input of code 6 only
    inputs = conversion_inputs()
    tops = tops_for(K)
    index = inputs.index((6, dac_level(6) - 0.025))
    tops[index] += K * 0.5e-3
    found = conversion_from_tops(inputs, tops)
    assert [volts for volts, _ in found.points[6]] == pytest.approx([dac_level(6) - 0.025, dac_level(6) + 0.025])
    assert [error for _, error in found.points[6]] == pytest.approx([0.5e-3, 0.0], abs=1e-12)


def test_sampler_that_does_not_follow_fails():
    inputs = conversion_inputs()
    tops = tops_for(K)
    low, high = inputs.index((8, dac_level(8) - 0.025)), inputs.index((8, dac_level(8) + 0.025))
    tops[low], tops[high] = tops[high], tops[low]
    with pytest.raises(BlockRunError):
        conversion_from_tops(inputs, tops)


@pytest.mark.parametrize("damage", ["short", "nan", "text"])
def test_missing_or_garbled_readings_fail(damage):
    tops = tops_for(K)
    if damage == "short":
        tops = tops[:-1]
    elif damage == "nan":
        tops[5] = float("nan")
    else:
        tops[5] = "0.01"
    with pytest.raises(BlockRunError):
        conversion_from_tops(conversion_inputs(), tops)


def test_run_without_a_figure_fails(tmp_path, monkeypatch):
    log = "".join(f"top_{frame} = 0.01\n" for frame in range(1, 32))
    monkeypatch.setattr(sampler_conversion, "run_deck", lambda *args, **kwargs: log)
    setting = Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    with pytest.raises(BlockRunError):
        run_frames(setting, 31.25e-9, conversion_inputs())
    monkeypatch.setattr(sampler_conversion, "run_deck", lambda *args, **kwargs: log + "top_32 = nan\n")
    with pytest.raises(BlockRunError):
        run_frames(setting, 31.25e-9, conversion_inputs())
    monkeypatch.setattr(sampler_conversion, "run_deck", lambda *args, **kwargs: log + "top_32 = 0.0l\n")
    with pytest.raises(BlockRunError):
        run_frames(setting, 31.25e-9, conversion_inputs())


def test_run_reads_frames_in_order(tmp_path, monkeypatch):
    log = "".join(f"top_{frame} = {frame * 1e-3}\n" for frame in range(32, 0, -1))
    monkeypatch.setattr(sampler_conversion, "run_deck", lambda *args, **kwargs: log)
    setting = Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt")
    assert run_frames(setting, 31.25e-9, conversion_inputs()) == pytest.approx([frame * 1e-3 for frame in range(1, 33)])
    assert "frames=33" in (tmp_path / "sampler_conversion_32mhz.inc").read_text()


# interpolation

POINTS = {3: [(-0.525, 0.2e-3), (-0.475, -0.1e-3)], 9: [(0.125, -0.3e-3), (0.15, 0.0), (0.175, 0.1e-3)]}


def test_error_between_points_is_linear():
    assert error_at(POINTS, 3, -0.5) == pytest.approx(0.05e-3)
    assert error_at(POINTS, 3, -0.4875) == pytest.approx(-0.025e-3)
    assert error_at(POINTS, 9, 0.1375) == pytest.approx(-0.15e-3)
    assert error_at(POINTS, 9, 0.1625) == pytest.approx(0.05e-3)


def test_error_is_held_outside_the_points():
    assert error_at(POINTS, 3, -0.55) == pytest.approx(0.2e-3)
    assert error_at(POINTS, 3, -0.45) == pytest.approx(-0.1e-3)
    assert error_at(POINTS, 9, 0.1) == pytest.approx(-0.3e-3)
    assert error_at(POINTS, 9, 0.2) == pytest.approx(0.1e-3)


def test_error_of_a_code_without_points_fails():
    with pytest.raises(BlockRunError):
        error_at(POINTS, 4, -0.35)


# deck

def test_deck_starts_with_its_title_and_reads_its_schedule():
    text = sampler_conversion.DECK.read_text()
    assert text.startswith("sampler_conversion:")
    body = sampler_conversion.deck_body("sampler_conversion_48mhz", 0.5e-9)
    assert ".include sampler_conversion_48mhz.inc" in body
    assert "tran 0.1n $&stop 0 5e-10" in body
    assert "tran 0.1n $&stop 0 1n\n" in sampler_conversion.deck_body("sampler_conversion_32mhz")
    assert not body.startswith("sampler_conversion:") and ".end\n" not in body.replace(".endc", "")
