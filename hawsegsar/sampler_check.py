"""The check of the model's sampler on the whole converter: the inputs at and between the points of the sampler's
block run, and the coarse top plates at the fine sample held against the model's sampler. segment7 converts the
inputs on transistors after its own four."""

import json
import math
from pathlib import Path

from hawsegsar.calibration import dac_level
from hawsegsar.measure import LSB_VOLTS, MeasurementError
from hawsegsar.sampler_conversion import SamplerConversion, error_at

# The two end codes, whose trials swing the top plates furthest, and code 8, where the MSB step is taken. Each
# is converted at the block run's two points, at their midpoint and 15 mV outside each of them, where the model
# holds the end point's error.
CODES = (0, 8, 15)
OUTSIDE = 0.015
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
