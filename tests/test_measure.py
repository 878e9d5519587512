"""Known answers of the bench measurements."""

import math

import pytest

from hawsegsar.measure import (MeasurementError, average_power, code_errors, fine_phase_common_mode, ideal_code,
                               max_abs_error, parse_conversions, read_columns)

RECORD = "selfcal conversion: select {} coarse 5 segment 7 fine {} code {} rail 0"
INPUTS = {9: 376.35, 10: 377.2, 11: 382.8, 12: 383.65}


def log_of(codes):
    return "\n".join(RECORD.format(select, fine, code) for select, (fine, code) in codes.items())


def test_ideal_code_floors_and_clips():
    assert ideal_code(376.35) == 376
    assert ideal_code(383.99) == 383
    assert ideal_code(-3.2) == 0
    assert ideal_code(1030.0) == 1023
    with pytest.raises(MeasurementError):
        ideal_code(math.nan)


def test_perfect_conversions_have_no_error():
    conversions = parse_conversions(log_of({9: (4, 376), 10: (5, 377), 11: (10, 382), 12: (11, 383)}))
    errors = code_errors(conversions, INPUTS)
    assert [error for _, _, error in errors] == [0, 0, 0, 0]
    assert max_abs_error(errors) == 0


def test_worst_error_keeps_sign_in_both_orders():
    low_first = parse_conversions(log_of({9: (4, 374), 10: (5, 378), 11: (10, 382), 12: (11, 383)}))
    assert max_abs_error(code_errors(low_first, INPUTS)) == -2
    high_first = parse_conversions(log_of({9: (4, 379), 10: (5, 376), 11: (10, 382), 12: (11, 383)}))
    assert max_abs_error(code_errors(high_first, INPUTS)) == 3


def test_error_is_in_lsb_not_doubled():
    # a code one above the ideal is an error of exactly 1 LSB
    conversions = parse_conversions(log_of({9: (4, 377), 10: (5, 377), 11: (10, 382), 12: (11, 383)}))
    assert max_abs_error(code_errors(conversions, INPUTS)) == 1


def test_missing_input_fails():
    conversions = parse_conversions(log_of({9: (4, 376), 10: (5, 377), 11: (10, 382)}))
    with pytest.raises(MeasurementError, match="12"):
        code_errors(conversions, INPUTS)


def test_garbled_record_fails():
    with pytest.raises(MeasurementError):
        parse_conversions("selfcal conversion: select 9 coarse 5 segment x fine 4 code 376 rail 0")
    with pytest.raises(MeasurementError):
        parse_conversions("selfcal conversion: select 9 coarse 5 segment 7 fine 4 code 1400 rail 0")


def test_no_conversion_fails():
    with pytest.raises(MeasurementError):
        max_abs_error([])


def test_fine_phase_common_mode_reads_only_fine_decisions():
    # a rising edge after samples 1, 3 and 5; the first is in the track phase, and sample 4 is a spike
    times = [0, 1, 2, 3, 4, 5, 6]
    clock = [0, 0, 1.2, 0, 0, 0, 1.2]
    topp = [0.9, 0.9, 0.9, 0.64, 0.99, 0.75, 0.75]
    topn = [0.9, 0.9, 0.9, 0.66, 0.99, 0.77, 0.77]
    follow = [0, 0, 0, 0, 0, 0, 0]
    track = [1.2, 1.2, 1.2, 0, 0, 0, 0]
    clock[3], clock[4] = 0, 1.2
    assert fine_phase_common_mode(times, topp, topn, follow, track, clock, 0.6) == pytest.approx((0.65, 0.76))
    # the extremes in the other order
    topp[3], topp[5] = 0.75, 0.64
    topn[3], topn[5] = 0.77, 0.66
    assert fine_phase_common_mode(times, topp, topn, follow, track, clock, 0.6) == pytest.approx((0.65, 0.76))


def test_fine_phase_missing_fails():
    with pytest.raises(MeasurementError):
        fine_phase_common_mode([0, 1], [0.7, 0.7], [0.7, 0.7], [1.2, 1.2], [0, 0], [0, 1.2], 0.6)


def test_average_power_known_answer():
    # 1.2 V and a current ramping 0 to 2 mA: mean 1 mA, so 1.2 mW
    times = [0.0, 1e-6, 2e-6]
    assert average_power(times, [1.2] * 3, [0.0, 1e-3, 2e-3]) == pytest.approx(1.2e-3)
    with pytest.raises(MeasurementError):
        average_power([0.0], [1.2], [1e-3])


def test_read_columns(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 0.7 0 0.71\n1e-9 0.72 1e-9 0.73\n")
    assert read_columns(good, 2) == [[0.0, 1e-9], [0.7, 0.72], [0.71, 0.73]]
    short = tmp_path / "short.dat"
    short.write_text("0 0.7 0\n")
    with pytest.raises(MeasurementError):
        read_columns(short, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.7 0 nope\n")
    with pytest.raises(MeasurementError):
        read_columns(garbled, 2)
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.dat", 2)
