"""sampler_check: the whole converter on transistors converts inputs at and between the points of the sampler's
block run, and its coarse top plates at the fine sample are held against the model's sampler."""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawsegsar.blockruns import PERIOD, BlockRunError, read_figures, run_deck, setting_from_environment  # noqa: E402
from hawsegsar.calibration import dac_level  # noqa: E402
from hawsegsar.measure import LSB_VOLTS, MeasurementError, parse_conversions  # noqa: E402
from hawsegsar.model import volts_to_level  # noqa: E402
from hawsegsar.sampler_conversion import SamplerConversion, error_at, sampler_conversion  # noqa: E402
from segment7 import FIRST_SELECT, INPUT_LINE, RESET_RELEASE, SELECTS, converter_body, input_line  # noqa: E402

# The two end codes, whose trials swing the top plates furthest, and code 8, where the MSB step is taken. Each
# is converted at the block run's two points, at their midpoint and 15 mV outside each of them, where the model
# holds the end point's error. The tester selects the inputs from 9 onwards and wraps past 15, so a run holds
# 16 conversions at most.
CODES = (0, 8, 15)
OUTSIDE = 0.015
IMAGE = "sampler_check_top.vvp"
# The top plates are read 0.2 ns before the clock edge that ends clock 7, as in the block run. follow falls
# about 0.13 ns after that edge, and by then the edge has kicked the end codes' top plates by about 0.013 LSB
# (tt), which the block run never sees.
READ_AHEAD = 0.35e-9
RECORD = "sampler_check.json"


def checked_inputs(sampler, codes=CODES):
    """(code, input, at a block-run point) for each conversion, in order."""
    inputs = []
    for code in codes:
        line = sampler.points.get(code, [])
        if len(line) != 2:
            raise MeasurementError(f"code {code} has {len(line)} block-run points, not 2")
        (low, _), (high, _) = line
        inputs += [(code, low - OUTSIDE, False), (code, low, True), (code, (low + high) / 2, False),
                   (code, high, True), (code, high + OUTSIDE, False)]
    return inputs


def residue_errors(sampler, conversions, inputs, tops, sampling_error=True):
    """(code, input, error in LSB) of each conversion: the top plates at the fine sample against the model's
    k (dac + 0.05 - v + e(c, v)), taken at the code that the transistors resolved. Without sampling_error the
    model is taken as k (dac + 0.05 - v)."""
    if len(conversions) != len(inputs) or len(tops) != len(inputs):
        raise MeasurementError(f"{len(conversions)} conversions and {len(tops)} readings for {len(inputs)} inputs")
    errors = []
    for one, volts, top in zip(conversions, inputs, tops):
        if not isinstance(top, (int, float)) or not math.isfinite(top):
            raise MeasurementError(f"top-plate reading {top!r} at {volts * 1e3:+.2f} mV is not a finite number")
        code = one["coarse"]
        error = error_at(sampler.points, code, volts) if sampling_error else 0.0
        predicted = sampler.k * (dac_level(code) - volts + error)
        errors.append((code, volts, (top - predicted) / sampler.k / LSB_VOLTS))
    return errors


def model_errors(sampler, conversions, inputs):
    """The sampling error e(c, v) that the model adds at each input, in LSB."""
    return [error_at(sampler.points, one["coarse"], volts) / LSB_VOLTS for one, volts in zip(conversions, inputs)]


def largest(values):
    if not values:
        raise MeasurementError("no values to take the largest of")
    return max(abs(value) for value in values)


def figures(sampler, conversions, inputs, tops, at_points):
    """The check's figures in LSB: against the model at every input, at the block run's points and between or
    outside them, against a model without e(c, v), and the largest e(c, v) that the model adds."""
    if len(at_points) != len(inputs):
        raise MeasurementError(f"{len(at_points)} point flags for {len(inputs)} inputs")
    errors = [error for _, _, error in residue_errors(sampler, conversions, inputs, tops)]
    plain = [error for _, _, error in residue_errors(sampler, conversions, inputs, tops, sampling_error=False)]
    return {
        "error_max_lsb": largest(errors),
        "error_at_points_lsb": largest([error for error, at in zip(errors, at_points) if at]),
        "error_off_points_lsb": largest([error for error, at in zip(errors, at_points) if not at]),
        "error_without_sampling_lsb": largest(plain),
        "sampling_error_lsb": largest(model_errors(sampler, conversions, inputs)),
    }


def write_record(path, corner, sampler, conversions, checked, tops, tops_at_follow):
    """The block run's k and points with each conversion's readings; top is the reading that the row judges."""
    record = {
        "corner": corner,
        "k": sampler.k,
        "points": {str(code): line for code, line in sorted(sampler.points.items())},
        "conversions": [{"code": code, "input": volts, "at_point": at, "coarse": one["coarse"], "top": top,
                         "top_at_follow": late}
                        for (code, volts, at), one, top, late in zip(checked, conversions, tops, tops_at_follow)],
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_record(record):
    """(sampler, conversions, inputs, tops, at_points) from one corner's record as written by write_record."""
    try:
        k = float(record["k"])
        points = {int(code): sorted((float(volts), float(error)) for volts, error in line)
                  for code, line in record["points"].items()}
        rows = record["conversions"]
        conversions = [{"coarse": int(row["coarse"])} for row in rows]
        inputs = [float(row["input"]) for row in rows]
        tops = [float(row["top"]) for row in rows]
        at_points = [bool(row["at_point"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"garbled sampler_check record: {error!r}") from None
    if not rows or not math.isfinite(k) or k <= 0:
        raise MeasurementError("a sampler_check record needs conversions and a positive k")
    return SamplerConversion(k, points), conversions, inputs, tops, at_points


def main():
    setting = setting_from_environment(minutes=25)
    sampler = sampler_conversion(setting, PERIOD)
    checked = checked_inputs(sampler)
    inputs = [volts for _, volts, _ in checked]

    # converter with no calibration: the coarse top plates at the fine sample do not depend on the trims
    link = setting.folder / IMAGE
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / IMAGE)
    if not link.resolve().is_file():
        raise BlockRunError(f"build/cosim/{IMAGE} is missing: run make rtl")
    # The first conversion after reset read -790 mV 0.32 LSB off at ss_cold, so a warm-up conversion of the first
    # input goes ahead, as the block run's warm-up frame does.
    converted = inputs[:1] + inputs
    stop = RESET_RELEASE + (2 + 8 + 16 * len(converted) + 4) * PERIOD
    measures = ["let top_difference = v(xadc.coarse_topp) - v(xadc.coarse_topn)"]
    for number in range(len(inputs)):
        measures += [f"meas tran follow_{number} when v(a_follow)={setting.vdd / 2:.4g} fall={number + 2}",
                     f"let read_time = follow_{number} - {READ_AHEAD:g}",
                     f"meas tran top_{number} find top_difference at=$&read_time",
                     f"meas tran top_follow_{number} find top_difference at=follow_{number}"]
    body = converter_body(stop, IMAGE, ((INPUT_LINE, input_line([volts_to_level(volts) for volts in converted])),),
                          " v(xadc.coarse_topp) v(xadc.coarse_topn) v(a_follow)", "\n".join(measures))
    text = run_deck(setting, "sampler_check_converter", body)
    names = [f"{kind}_{number}" for kind in ("top", "top_follow") for number in range(len(inputs))]
    readings = read_figures(text, ["done_level"] + names)
    if readings["done_level"] < setting.vdd / 2:
        raise BlockRunError("the tester did not finish its conversions within the run")
    conversions = parse_conversions(text)
    if len(conversions) != len(converted):
        raise MeasurementError(f"{len(conversions)} conversions for {len(converted)} inputs")
    conversions = conversions[1:]
    tops = [readings[f"top_{number}"] for number in range(len(inputs))]
    write_record(setting.folder / RECORD, setting.corner, sampler, conversions, checked, tops,
                 [readings[f"top_follow_{number}"] for number in range(len(inputs))])

    found = figures(sampler, conversions, inputs, tops, [at for _, _, at in checked])
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"k = {sampler.k:.5f}")
    errors = residue_errors(sampler, conversions, inputs, tops)
    added = model_errors(sampler, conversions, inputs)
    for (code, volts, at), one, (_, _, error), sampling in zip(checked, conversions, errors, added):
        place = "at a block-run point" if at else "off the points"
        print(f"input {volts * 1e3:+8.2f} mV ({place}): coarse {one['coarse']} (block run {code}), "
              f"model's e {sampling:+.4f} LSB, top plates against the model {error:+.4f} LSB")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"sampler_check failed: {error}", file=sys.stderr)
        sys.exit(1)
