"""Measurements of the converter's benches: code errors, fine-phase common mode and supply power."""

import math
import re

FULL_SCALE_CODES = 1024
LSB_VOLTS = 1.6 / FULL_SCALE_CODES

# Inputs of the segment-7 benches, in output-code units, by the tester's select index
SEGMENT7_INPUTS = {9: 376.35, 10: 377.2, 11: 382.8, 12: 383.65}

_CONVERSION = re.compile(
    r"^selfcal conversion: select (\d+) coarse (\d+) segment (\d+) fine (\d+) code (\d+) rail (\d+)\s*$")


class MeasurementError(Exception):
    """The bench's output can't give the figure."""


def ideal_code(level):
    """The code of an ideal 10-bit quantiser for an input in code units."""
    if not math.isfinite(level):
        raise MeasurementError(f"input level {level!r} is not a finite number")
    return min(max(math.floor(level), 0), FULL_SCALE_CODES - 1)


def parse_conversions(text):
    """The tester's conversion records, in order. A record that does not parse is an error."""
    found = []
    for line in text.splitlines():
        if not line.startswith("selfcal conversion:"):
            continue
        match = _CONVERSION.match(line)
        if not match:
            raise MeasurementError(f"garbled conversion record: {line!r}")
        select, coarse, segment, fine, code, rail = map(int, match.groups())
        if code >= FULL_SCALE_CODES or coarse > 15 or segment > 7 or fine > 15:
            raise MeasurementError(f"conversion record out of range: {line!r}")
        found.append({"select": select, "coarse": coarse, "segment": segment, "fine": fine, "code": code, "rail": rail})
    return found


def code_errors(conversions, inputs):
    """(level, code, error in LSB) for each conversion; every input must have been converted."""
    missing = sorted(set(inputs) - {one["select"] for one in conversions})
    if missing:
        raise MeasurementError(f"no conversion of the input(s) selected by {missing}")
    errors = []
    for one in conversions:
        if one["select"] not in inputs:
            raise MeasurementError(f"conversion of an unknown input select {one['select']}")
        level = inputs[one["select"]]
        errors.append((level, one["code"], one["code"] - ideal_code(level)))
    return errors


def max_abs_error(errors):
    """The error of largest magnitude, keeping its sign."""
    if not errors:
        raise MeasurementError("no conversion to judge")
    return max((error for _, _, error in errors), key=abs)


def read_columns(path, count):
    """Columns of an ngspice wrdata file: pairs of time and value, the time column kept once."""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 2 * count:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
            rows.append([values[0], *values[1::2]])
    if not rows:
        raise MeasurementError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def fine_phase_common_mode(times, topp, topn, follow, track, clock, threshold):
    """(least, greatest) common mode of the fine top plates at the comparator's decisions of the fine phase.

    A decision is a rising clock edge, read at the last sample before it, while neither follow nor track is
    asserted. The switching spikes between decisions are no part of what the comparator sees.
    """
    levels = []
    for index in range(1, len(times)):
        rising = clock[index - 1] < threshold <= clock[index]
        if rising and follow[index - 1] < threshold and track[index - 1] < threshold:
            levels.append((topp[index - 1] + topn[index - 1]) / 2)
    if not levels:
        raise MeasurementError("the run has no decision in a fine phase (follow and track never both low at a clock edge)")
    return min(levels), max(levels)


def average_power(times, volts, amps):
    """Mean power delivered by one source over the run, by the trapezoidal rule. Current flows out of the source."""
    if len(times) < 2 or times[-1] <= times[0]:
        raise MeasurementError("a power needs a window of two or more samples")
    energy = 0.0
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        energy += step * (volts[index] * amps[index] + volts[index - 1] * amps[index - 1]) / 2
    return energy / (times[-1] - times[0])
