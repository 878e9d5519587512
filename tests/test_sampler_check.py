"""The transistor check of the model's sampler, which segment7 converts after its own inputs: its inputs, the
converter run's input source and sample times, its figures, and recorded runs against its row."""

import importlib.util
import json
import tomllib
from pathlib import Path

import pytest

from hawsegsar.blockruns import BlockRunError
from hawsegsar.calibration import dac_level
from hawsegsar.measure import LSB_VOLTS, MeasurementError
from hawsegsar.sampler_conversion import SamplerConversion

import hawsegsar.sampler_check as bench

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("segment7", ROOT / "benches" / "segment7.py")
segment7 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(segment7)

K = 0.83
# e(c, v) in LSB at the two points of each code
PLANTED = {0: (0.04, 0.02), 8: (-0.01, 0.01), 15: (-0.03, -0.05)}


def planted_sampler():
    points = {code: [(dac_level(code) - 0.025, low * LSB_VOLTS), (dac_level(code) + 0.025, high * LSB_VOLTS)]
              for code, (low, high) in PLANTED.items()}
    return SamplerConversion(K, points)


def model_tops(sampler, checked, shift=None):
    """Top plates exactly as the model predicts, plus shift[index] LSB at chosen inputs."""
    shift = shift or {}
    return [sampler.k * (dac_level(code) - volts + bench.error_at(sampler.points, code, volts)
                         + shift.get(index, 0.0) * LSB_VOLTS)
            for index, (code, volts, _) in enumerate(checked)]


def conversions_of(checked):
    return [{"coarse": code} for code, _, _ in checked]


def run_figures(sampler, checked, tops):
    return bench.figures(sampler, conversions_of(checked), [volts for _, volts, _ in checked], tops,
                         [at for _, _, at in checked])


# inputs

def test_five_inputs_a_code_around_the_block_run_points():
    checked = bench.checked_inputs(planted_sampler())
    assert [code for code, _, _ in checked] == [0] * 5 + [8] * 5 + [15] * 5
    residues = [round((volts - dac_level(code)) * 1e3, 6) for code, volts, _ in checked[5:10]]
    assert residues == [-40.0, -25.0, 0.0, 25.0, 40.0]
    assert [at for _, _, at in checked[:5]] == [False, True, False, True, False]


def test_code_without_two_points_fails():
    sampler = planted_sampler()
    sampler.points[8] = sampler.points[8][:1]
    with pytest.raises(MeasurementError):
        bench.checked_inputs(sampler)


def test_inputs_follow_the_select_and_wrap():
    levels = [100.0 + number for number in range(15)]
    line = segment7.input_line(levels)
    assert "v(input_code) < 9.5 ? 100.000000 :" in line
    assert "v(input_code) < 15.5 ? 106.000000 :" not in line and line.endswith(": 106.000000) - 512)")
    assert "v(input_code) < 0.5 ? 107.000000 :" in line
    assert "v(input_code) < 5.5 ? 112.000000 :" in line
    assert "v(input_code) < 8.5 ? 512.000000 :" in line
    with pytest.raises(MeasurementError):
        segment7.input_line([512.0] * 17)


def test_inputs_past_sixteen_take_over_at_the_wrap_time():
    levels = [100.0 + number for number in range(20)]
    line = segment7.input_line(levels, wrap_time=9.5e-6)
    first, second = line.split("time < 9.5e-06 ? (")[1].split(") : (")
    # the 17th input takes select 9 after the wrap, the 20th select 12; select 13 keeps its default
    assert "v(input_code) < 9.5 ? 100.000000 :" in first
    assert "v(input_code) < 9.5 ? 116.000000 :" in second
    assert "v(input_code) < 12.5 ? 119.000000 :" in second
    assert "v(input_code) < 13.5 ? 512.000000 :" in second
    with pytest.raises(MeasurementError):
        segment7.input_line([512.0] * 33, wrap_time=9.5e-6)


def held_readings(times, levels, follow_shift=None):
    readings = {}
    for number, (time, level) in enumerate(zip(times, levels)):
        readings[f"track_fall_{number}"] = time
        readings[f"sampled_{number}"] = (level - 512) * LSB_VOLTS
        readings[f"follow_{number}"] = time + 5 * segment7.PERIOD + (follow_shift or {}).get(number, 0.0)
    return readings


def test_samples_held_to_their_times_and_levels():
    times = segment7.sample_times(17, 3)
    # the first sample on the edge 9 clocks after the 17 words of the codes file, then a frame of 16 clocks apart
    assert times[0] == pytest.approx(26 * segment7.PERIOD)
    assert times[2] - times[1] == pytest.approx(16 * segment7.PERIOD)
    levels = [376.35, 377.2, 100.0]
    segment7.held_to_their_times(held_readings(times, levels), levels, times)


@pytest.mark.parametrize("fault", ["late", "level", "swapped", "follow"])
def test_samples_off_their_times_or_levels_fail(fault):
    times = segment7.sample_times(17, 3)
    levels = [376.35, 377.2, 100.0]
    readings = held_readings(times, levels, {0: 20 * segment7.PERIOD} if fault == "follow" else None)
    if fault == "late":
        readings["track_fall_2"] += 2 * segment7.PERIOD
    elif fault == "level":
        readings["sampled_1"] += 0.01 * LSB_VOLTS
    elif fault == "swapped":
        readings["sampled_1"], readings["sampled_2"] = readings["sampled_2"], readings["sampled_1"]
    with pytest.raises(MeasurementError):
        segment7.held_to_their_times(readings, levels, times)


# figures, known answers

def test_model_exact_reads_zero_and_without_sampling_reads_e():
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    found = run_figures(sampler, checked, model_tops(sampler, checked))
    assert found["error_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["error_without_sampling_lsb"] == pytest.approx(0.05, abs=1e-9)
    assert found["sampling_error_lsb"] == pytest.approx(0.05, abs=1e-9)


def test_sign_and_size_of_a_deviation():
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    inputs = [volts for _, volts, _ in checked]
    tops = model_tops(sampler, checked, {2: 0.03})
    errors = bench.residue_errors(sampler, conversions_of(checked), inputs, tops)
    assert errors[2][2] == pytest.approx(0.03, abs=1e-9)
    # code 0's midpoint carries e = 0.03 LSB, so without it the same reading is 0.06 LSB
    plain = bench.residue_errors(sampler, conversions_of(checked), inputs, tops, sampling_error=False)
    assert plain[2][2] == pytest.approx(0.06, abs=1e-9)
    # held outside the points: 0.04 LSB below code 0's low point
    assert bench.model_errors(sampler, conversions_of(checked), inputs)[0] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.02, -0.035), (-0.035, 0.02)])
def test_worst_at_and_off_the_points_in_either_order(first, second):
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    # inputs 6 and 8 are code 8's points, 7 its midpoint and 10 code 15's lower outside input
    tops = model_tops(sampler, checked, {6: first, 8: second, 7: second / 2, 10: first / 2})
    found = run_figures(sampler, checked, tops)
    assert found["error_at_points_lsb"] == pytest.approx(0.035, abs=1e-9)
    assert found["error_off_points_lsb"] == pytest.approx(0.0175, abs=1e-9)
    assert found["error_max_lsb"] == pytest.approx(0.035, abs=1e-9)


# missing or garbled input

@pytest.mark.parametrize("damage", ["short", "nan", "text", "flags"])
def test_garbled_readings_fail(damage):
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    tops = model_tops(sampler, checked)
    at_points = [at for _, _, at in checked]
    if damage == "short":
        tops = tops[:-1]
    elif damage == "nan":
        tops[4] = float("nan")
    elif damage == "text":
        tops[4] = "0.01"
    else:
        at_points = at_points[:-1]
    with pytest.raises(MeasurementError):
        bench.figures(sampler, conversions_of(checked), [volts for _, volts, _ in checked], tops, at_points)


def test_resolved_code_without_points_fails():
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    conversions = conversions_of(checked)
    conversions[0] = {"coarse": 1}
    with pytest.raises(BlockRunError):
        bench.figures(sampler, conversions, [volts for _, volts, _ in checked], model_tops(sampler, checked),
                      [at for _, _, at in checked])


def test_record_round_trip_and_garbled_record(tmp_path):
    sampler = planted_sampler()
    checked = bench.checked_inputs(sampler)
    tops = model_tops(sampler, checked)
    path = tmp_path / "record.json"
    bench.write_record(path, "tt", sampler, conversions_of(checked), checked, tops, tops)
    record = json.loads(path.read_text())
    read = bench.read_record(record)
    assert run_figures(read[0], checked, read[3])["error_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    for key in ("k", "points", "conversions"):
        broken = dict(record)
        del broken[key]
        with pytest.raises(MeasurementError):
            bench.read_record(broken)
    record["conversions"][3]["top"] = "high"
    with pytest.raises(MeasurementError):
        bench.read_record(record)


# recorded runs against the row

def row_limit():
    rows = tomllib.loads((ROOT / "signoff" / "hawsegsar.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "sampler_conversion_error")


RECORDED = json.loads((ROOT / "tests" / "cases" / "sampler_check.json").read_text())


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_run_passes_with_the_sampling_error(corner):
    sampler, conversions, inputs, tops, at_points = bench.read_record(RECORDED[corner])
    assert bench.figures(sampler, conversions, inputs, tops, at_points)["error_max_lsb"] <= row_limit()


@pytest.mark.parametrize("corner", sorted(RECORDED))
def test_recorded_run_fails_without_the_sampling_error(corner):
    sampler, conversions, inputs, tops, at_points = bench.read_record(RECORDED[corner])
    assert bench.figures(sampler, conversions, inputs, tops, at_points)["error_without_sampling_lsb"] > row_limit()
