"""Known answers of the calibration equations and of the block-run readers."""

import math

import pytest

from hawsegsar.blockruns import (BASELINE, BlockRunError, fine_array_from_tops, ramp_threshold, read_figures,
                                 read_table)
from hawsegsar.calibration import (FINE_BITS, CalibrationError, FineArray, Model, calibrate, codes_hex, convert,
                                   slope_drive, worst_disagreement)
from hawsegsar.measure import LSB_VOLTS

FINE_LSB = 4 * LSB_VOLTS
SEGMENT7_INPUTS = (376.35, 377.2, 382.8, 383.65)

# design weights in fine LSB
NOMINAL_WEIGHTS = dict(zip(FINE_BITS, (32, 16, 8, 8, 4, 2, 1, 32, 16, 8, 4, 2, 1, 0.5, 0.25, 0.125,
                                       8, 4, 2, 1, 0.5, 0.25, 0.125)))


def ideal_array(alpha=0.8):
    # 76 fine LSB are set at seg 4, d 4, offset 256, slope 64, where the residue is 0
    return FineArray(alpha, 76 * FINE_LSB, {bit: weight * FINE_LSB for bit, weight in NOMINAL_WEIGHTS.items()})


def model_of(transfer, k=1.0, comparator_offset=0.0, array=None):
    u = [index * 1e-3 for index in range(-100, 101)]
    return Model(u, [transfer(value) for value in u], k, {5: 0.0, 8: 0.0}, array or ideal_array(), comparator_offset)


def linear(gain):
    return lambda u: gain * u


def test_ideal_amplifier_gives_centre_codes():
    result = calibrate(model_of(linear(4.0)))
    assert all(abs(offset - 256) <= 1 for offset in result.offsets)
    assert abs(result.slopes[7]) <= 1
    assert result.slopes[:7] == [0] * 7
    assert not result.rail


def test_ideal_amplifier_converts_exactly_between_thresholds():
    model = model_of(linear(4.0))
    result = calibrate(model)
    levels = [320.5 + step for step in range(64)] + list(SEGMENT7_INPUTS)
    for level in levels:
        assert convert(model, result, level, 5).code == math.floor(level), level


def test_segment7_inputs_resolve_in_segment_7():
    model = model_of(linear(4.0))
    result = calibrate(model)
    for level in SEGMENT7_INPUTS:
        conversion = convert(model, result, level, 5)
        assert (conversion.coarse, conversion.segment) == (5, 7)


def test_double_gain_pushes_slope_up():
    result = calibrate(model_of(linear(8.0)))
    assert result.slopes[7] >= 16


def test_low_gain_pushes_slope_down():
    result = calibrate(model_of(linear(3.0)))
    assert result.slopes[7] <= -8


def test_inverted_amplifier_gives_rail_codes():
    result = calibrate(model_of(linear(-4.0)))
    assert result.rail
    assert 0 in result.offsets and 511 in result.offsets


def test_comparator_offset_is_calibrated_out():
    array = ideal_array()
    model = model_of(linear(4.0), comparator_offset=3 * FINE_LSB * array.alpha, array=array)
    result = calibrate(model)
    assert all(abs(offset - 232) <= 1 for offset in result.offsets)
    for level in SEGMENT7_INPUTS:
        assert convert(model, result, level, 5).code == math.floor(level)


def test_compressive_amplifier_is_corrected_in_segment_7():
    # gain 4.4 at zero and about 3.8 at the end of the range; k of 0.9 as the sampler gives
    model = model_of(lambda u: 0.8 * math.tanh(5.5 * u), k=0.9)
    result = calibrate(model)
    assert result.slopes[7] != 0
    for level in SEGMENT7_INPUTS:
        assert abs(convert(model, result, level, 5).code - math.floor(level)) <= 1


def test_slope_drive_rounds_half_away_from_zero():
    assert slope_drive(5, 12) == 69
    assert slope_drive(-5, 12) == 59
    assert slope_drive(3, 5) == 64
    assert slope_drive(4, 5) == 65
    assert slope_drive(-4, 5) == 63
    assert slope_drive(31, 4) == 64


def test_codes_hex_layout():
    model = model_of(linear(4.0))
    result = calibrate(model)
    result.offsets[7] = 300
    result.slopes[7] = -3
    lines = codes_hex(result).split()
    assert len(lines) == 17
    assert lines[0] == f"{result.offsets[0]:04x}"
    assert lines[7] == "0f2c"
    assert lines[15] == "1e3d"
    assert lines[16] == "3fff"


def test_codes_hex_refuses_codes_out_of_range():
    result = calibrate(model_of(linear(4.0)))
    result.slopes[3] = 40
    with pytest.raises(CalibrationError):
        codes_hex(result)


def test_amplifier_input_outside_curve_raises():
    model = model_of(linear(4.0))
    with pytest.raises(CalibrationError):
        model.amplifier(0.2)
    with pytest.raises(CalibrationError):
        model.amplifier_input(376.35, 6)


def test_garbled_model_raises():
    u = [index * 1e-3 for index in range(-100, 101)]
    a = [4 * value for value in u]
    a[50] = math.nan
    with pytest.raises(CalibrationError):
        Model(u, a, 1.0, {8: 0.0}, ideal_array())
    steps = {bit: weight * FINE_LSB for bit, weight in NOMINAL_WEIGHTS.items()}
    del steps["offset3"]
    with pytest.raises(CalibrationError):
        FineArray(0.8, 0.475, steps)
    with pytest.raises(CalibrationError):
        FineArray(math.nan, 0.475, {bit: 1e-3 for bit in FINE_BITS})


def test_worst_disagreement_in_both_orders():
    points = [-0.06, 0.0, 0.06]
    assert worst_disagreement(points, [0.0, 0.0, 0.003], [0.0, -0.001, 0.0]) == (pytest.approx(0.003), 0.06)
    assert worst_disagreement(points, [0.003, 0.0, 0.0], [0.0, -0.001, 0.0]) == (pytest.approx(0.003), -0.06)
    with pytest.raises(CalibrationError):
        worst_disagreement(points, [0.0, math.nan, 0.0], [0.0, 0.0, 0.0])


def test_fine_array_read_back_from_tops():
    array = ideal_array(alpha=0.75)
    sampled = 2e-3

    def top(code):
        level = array.f0 - sum(array.steps[bit] for bit in FINE_BITS if code.get(bit, 0))
        return array.alpha * (level - sampled)

    tops = [top(BASELINE)]
    for bit in FINE_BITS:
        tops += [top(BASELINE | {bit: 1 - BASELINE.get(bit, 0)}), top(BASELINE)]
    figures = {"top_before": 0.01, "top_after": 0.01 + 0.075, "input_before": 0.0, "input_after": 0.1,
               "input_sampled": sampled}
    found = fine_array_from_tops(figures, tops)
    assert found.alpha == pytest.approx(0.75)
    assert found.f0 == pytest.approx(array.f0)
    for bit in FINE_BITS:
        assert found.steps[bit] == pytest.approx(array.steps[bit]), bit


def test_ramp_threshold_both_directions():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert ramp_threshold(levels, [False, False, False, True, True]) == pytest.approx(0.5e-3)
    assert ramp_threshold(levels[::-1], [True, True, False, False, False]) == pytest.approx(0.5e-3)
    with pytest.raises(BlockRunError):
        ramp_threshold(levels, [False] * 5)
    with pytest.raises(BlockRunError):
        ramp_threshold(levels, [True] * 5)


def test_ramp_threshold_counts_a_flip_at_the_threshold():
    levels = [index * 1e-4 for index in range(10)]
    # one flip back beside the change: four low decisions put the threshold at 0.35 mV
    assert ramp_threshold(levels, [False, False, False, True, False, True, True, True, True, True]) == pytest.approx(3.5e-4)
    assert ramp_threshold(levels[::-1], [True] * 5 + [False, True] + [False] * 3) == pytest.approx(3.5e-4)
    with pytest.raises(BlockRunError):
        ramp_threshold(levels, [False, True] + [False] * 4 + [True] * 4)
    with pytest.raises(BlockRunError):
        ramp_threshold(levels[:5] + [1.0] + levels[6:], [False] * 5 + [True] * 5)


def test_figures_must_be_there_and_finite():
    assert read_figures("alpha = 0.8\nk = 0.9\n", ["alpha", "k"]) == {"alpha": 0.8, "k": 0.9}
    with pytest.raises(BlockRunError):
        read_figures("alpha = 0.8\n", ["alpha", "k"])
    with pytest.raises(BlockRunError):
        read_figures("alpha = 0.8\nk = nan\n", ["alpha", "k"])
    with pytest.raises(BlockRunError):
        read_figures("alpha = 0.8\nk = 0,9x\n", ["alpha", "k"])


def test_table_must_be_there_and_whole(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" -1.0e-01 -4.0e-01 -1.0e-01 8.3e-01\n 1.0e-01 4.0e-01 1.0e-01 8.3e-01\n")
    assert read_table(good, 2) == [[-0.1, 0.1], [-0.4, 0.4], [0.83, 0.83]]
    with pytest.raises(BlockRunError):
        read_table(tmp_path / "missing.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text(" -1.0e-01 -4.0e-01 -1.0e-01\n")
    with pytest.raises(BlockRunError):
        read_table(short, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" -1.0e-01 -4.0e-01 -1.0e-01 x\n")
    with pytest.raises(BlockRunError):
        read_table(garbled, 2)
    empty = tmp_path / "nan.dat"
    empty.write_text(" -1.0e-01 nan -1.0e-01 8.3e-01\n")
    with pytest.raises(BlockRunError):
        read_table(empty, 2)
