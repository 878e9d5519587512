"""Known answers of the sampler's track-and-hold run, from readings built without ngspice."""

import math

import pytest

from hawsegsar import sampler_tone
from hawsegsar.blockruns import K_INPUTS, PERIOD, BlockRunError
from hawsegsar.calibration import dac_level
from hawsegsar.sampler_tone import (FRAMES, LEAD_IN, TONE_CYCLES, TONE_FREQUENCY, TRACK_FALL, deck_body,
                                    fit_sampling_error, frame_codes, readings_from_log, schedule_text,
                                    tone, tone_from_readings)

K = 0.83


def readings(static=(0.0, 0.0, 0.0, 0.0), aperture=(0.0, 0.0, 0.0), held=None, wander=0.0):
    """Top-plate and track readings of a sampler whose error follows the given terms, or whose held value is
    held(instant, ideal input). Track falls 30 ps late, give or take wander."""
    lates = [30e-12 + wander * math.sin(index) for index in range(FRAMES)]
    tops = [0.0, K * (dac_level(8) - K_INPUTS[0]), K * (dac_level(8) - K_INPUTS[1])]
    codes = frame_codes()
    for index in range(LEAD_IN + 2, FRAMES):
        instant = index * 4 * PERIOD + TRACK_FALL + lates[index]
        v, slope = tone(instant)
        if held is None:
            error = sum(term * v ** power for power, term in enumerate(static))
            error += sum(term * v ** power for power, term in enumerate(aperture)) * slope
            sample = v + error
        else:
            sample = held(instant, v)
        tops.append(K * (dac_level(codes[index]) - sample))
    return tops, lates


def test_error_terms_come_back():
    static = (2e-4, -1.5e-3, 4e-4, 2e-3)
    aperture = (150e-12, -30e-12, 60e-12)
    found = tone_from_readings(*readings(static, aperture, wander=20e-12))
    assert found.k == pytest.approx(K, rel=1e-12)
    assert found.static == pytest.approx(static, rel=1e-7, abs=1e-12)
    assert found.aperture == pytest.approx(aperture, rel=1e-7, abs=1e-20)
    assert found.residual_rms < 1e-12


def test_third_order_term_sets_hd3():
    # s3 v^3 gives a third harmonic of s3 A^2 / 4 against a fundamental of A (1 + 3 s3 A^2 / 4)
    s3 = 0.01
    amplitude = 0.8 * 10 ** (-1 / 20)
    found = tone_from_readings(*readings(static=(0.0, 0.0, 0.0, s3)))
    third = s3 * amplitude ** 2 / 4 / (1 + 3 * s3 * amplitude ** 2 / 4)
    assert found.hd3_dbc == pytest.approx(20 * math.log10(third), abs=0.01)
    assert found.sfdr_dbc == pytest.approx(-found.hd3_dbc, abs=0.01)
    assert found.hd2_dbc < found.hd3_dbc - 100


def test_second_order_aperture_sets_hd2():
    # t1 v dv/dt = t1 A^2 w sin(2 w t) / 2, a second harmonic of t1 A w / 2
    t1 = 50e-12
    amplitude = 0.8 * 10 ** (-1 / 20)
    found = tone_from_readings(*readings(aperture=(0.0, t1, 0.0)))
    second = t1 * amplitude * 2 * math.pi * TONE_FREQUENCY / 2
    assert found.hd2_dbc == pytest.approx(20 * math.log10(second), abs=0.01)
    assert found.spur_bin == 2 * TONE_CYCLES


@pytest.mark.parametrize("delay", [200e-12, -200e-12], ids=["late", "early"])
def test_late_sample_reads_a_rising_input_high(delay):
    found = tone_from_readings(*readings(held=lambda instant, _: tone(instant + delay)[0]))
    assert found.aperture[0] == pytest.approx(delay, rel=1e-3)
    assert abs(found.aperture[1]) < 1e-15 and abs(found.aperture[2]) < 1e-15


def test_codes_stay_within_half_a_step():
    codes = frame_codes()
    assert codes[:LEAD_IN + 2] == [8] * (LEAD_IN + 2)
    for index in range(LEAD_IN + 2, FRAMES):
        v = tone(index * 4 * PERIOD + TRACK_FALL)[0]
        assert abs(v - dac_level(codes[index])) <= 0.05 + 1e-12
    assert min(codes) == 0 and max(codes) == 15


def test_deck_and_schedule_agree():
    body = deck_body()
    assert body.lstrip().startswith("*") and not body.rstrip().endswith(".end")
    # the deck's nominal track edge is the one the readings are taken against
    assert "let nominal = begin + 3 * period + 0.05n" in body
    assert TRACK_FALL == pytest.approx(3 * PERIOD + 0.05e-9, abs=1e-15)
    text = schedule_text()
    assert f".csparam frames={FRAMES}" in text
    assert text.count("pwl(") == 6


def log_text(tops, lates):
    lines = [f"late_{index} = {late:.6e}\ntop_{index} = {top:.6e}" for index, (top, late) in
             enumerate(zip(tops, lates))]
    return "\n".join(lines) + "\n"


def test_log_read_back():
    tops, lates = readings(aperture=(150e-12, 0.0, 0.0))
    found = tone_from_readings(*readings_from_log(log_text(tops, lates)))
    assert found.aperture[0] == pytest.approx(150e-12, rel=1e-3)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("top_40 = ", "top_forty = "),
    lambda text: text.replace(f"late_{FRAMES - 1} = ", f"late_{FRAMES - 1} = x"),
    lambda text: text.replace("top_3 = ", "top_3 = nan #"),
], ids=["missing", "garbled", "nan"])
def test_missing_or_garbled_log_fails(edit):
    with pytest.raises(BlockRunError):
        readings_from_log(edit(log_text(*readings())))


def test_bad_readings_fail():
    tops, lates = readings(static=(0.0, 0.0, 0.0, 1e-3))
    with pytest.raises(BlockRunError):
        tone_from_readings(tops[:-1], lates[:-1])
    with pytest.raises(BlockRunError):
        tone_from_readings([tops[0], tops[2], tops[1], *tops[3:]], lates)
    with pytest.raises(BlockRunError):
        tone_from_readings(tops[:10] + [math.inf] + tops[11:], lates)
    with pytest.raises(BlockRunError):
        tone_from_readings(tops, lates[:20] + [2e-9] + lates[21:])
    # a sampler that holds nothing of the tone
    codes = frame_codes()
    with pytest.raises(BlockRunError):
        tone_from_readings(tops[:3] + [K * dac_level(code) for code in codes[3:]], lates)


def test_fit_needs_spread_inputs():
    with pytest.raises(BlockRunError):
        fit_sampling_error([0.1] * 20, [1e6] * 20, [0.0] * 20)
    with pytest.raises(BlockRunError):
        fit_sampling_error([0.1, 0.2], [1e6, 2e6], [0.0, 0.0])


def test_run_needs_the_deck(monkeypatch, tmp_path):
    missing = tmp_path / "sampler_tone.sp"
    missing.write_text("sampler_tone\n* no schedule\n.end\n")
    monkeypatch.setattr(sampler_tone, "DECK", missing)
    with pytest.raises(BlockRunError):
        deck_body()
