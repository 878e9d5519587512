"""Static linearity of the converter from a slow input ramp."""

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy

from hawsegsar.measure import FULL_SCALE_CODES, MeasurementError

TOP_CODE = FULL_SCALE_CODES - 1
MID_SCALE = FULL_SCALE_CODES // 2


@dataclass(frozen=True)
class Linearity:
    """End-point linearity in LSB. inl holds transitions 1..1023 and dnl codes 1..1022, so index 0 is code 1 in both."""
    inl: list
    dnl: list
    inl_max_lsb: float
    dnl_min_lsb: float
    dnl_max_lsb: float
    offset_lsb: float
    msb_transition_error_lsb: float
    gain_error_lsb: float
    missing_codes: list


def _code(value):
    try:
        code = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasurementError(f"code {value} is not a whole number") from None
    if code != value or not 0 <= code <= TOP_CODE:
        raise MeasurementError(f"code {value} is not a whole number in 0..{TOP_CODE}")
    return code


def code_density_transitions(levels, codes):
    """Transition levels of a rising ramp by code density, as {k: T[k]} for k = 1..1023, in LSB.

    A sample stands for the input between the midpoints to its neighbours, and half a spacing past each
    end of the ramp, so the spacing may change along the scan. T[k] is the start of the ramp plus the
    width of every sample whose code is below k, which counts noisy and non-monotonic codes where they fall.
    """
    if len(levels) != len(codes):
        raise MeasurementError(f"{len(levels)} input levels but {len(codes)} codes")
    if len(levels) < 2:
        raise MeasurementError("a ramp needs two or more samples")
    try:
        levels = numpy.asarray(levels, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the input levels are not all numbers") from None
    if not numpy.all(numpy.isfinite(levels)):
        raise MeasurementError(f"input level {float(levels[~numpy.isfinite(levels)][0])} is not a finite number")
    steps = numpy.diff(levels)
    if numpy.any(steps <= 0):
        index = int(numpy.argmax(steps <= 0)) + 1
        raise MeasurementError(f"input level {float(levels[index])} at sample {index} does not rise above the one before")
    codes = [_code(value) for value in codes]

    # whole range
    seen = set(codes)
    for end in (0, TOP_CODE):
        if end not in seen:
            raise MeasurementError(f"the ramp never gives code {end}, so it does not cover the whole range")

    # weighted histogram
    middles = (levels[:-1] + levels[1:]) / 2
    edges = numpy.concatenate(([levels[0] - steps[0] / 2], middles, [levels[-1] + steps[-1] / 2]))
    density = numpy.bincount(codes, weights=numpy.diff(edges), minlength=FULL_SCALE_CODES)
    below = numpy.cumsum(density)
    return {code: float(edges[0] + below[code - 1]) for code in range(1, FULL_SCALE_CODES)}


def linearity(transitions):
    """INL, DNL, offset and gain error from the transition levels {k: T[k]}, k = 1..1023, in LSB.

    INL and DNL use the end-point line through T[1] and T[1023]. The offset is that of the least-squares
    line through every transition, read at mid-scale (k = 512, the differential zero), and is positive when
    the converter's transitions come late. The mid-scale transition's own error T[512] - 512 is kept beside
    it, because calibration pins that one transition to its endpoint input. The gain error is the span
    T[1023] - T[1] less its ideal 1022 LSB. A code of zero or negative width is missing. Of equal INL
    magnitudes the first is kept.
    """
    if not isinstance(transitions, Mapping):
        raise MeasurementError("the transitions must be given by code, as {k: T[k]}")
    absent = [code for code in range(1, FULL_SCALE_CODES) if code not in transitions]
    if absent:
        raise MeasurementError(f"no transition level for {len(absent)} code(s), the first being {absent[0]}")
    try:
        levels = [float(transitions[code]) for code in range(1, FULL_SCALE_CODES)]
    except (TypeError, ValueError):
        raise MeasurementError("a transition level is not a number") from None
    for code, level in enumerate(levels, 1):
        if not math.isfinite(level):
            raise MeasurementError(f"transition level {level} of code {code} is not a finite number")
    span = levels[-1] - levels[0]
    if span <= 0:
        raise MeasurementError(f"T[{TOP_CODE}] is not above T[1], so there is no end-point line")
    step = span / (TOP_CODE - 1)

    inl = [(level - levels[0] - index * step) / step for index, level in enumerate(levels)]
    widths = [upper - lower for lower, upper in zip(levels, levels[1:])]
    dnl = [width / step - 1 for width in widths]
    missing = [code for code, width in enumerate(widths, 1) if width <= 0]
    slope, intercept = numpy.polyfit(numpy.arange(1, FULL_SCALE_CODES), levels, 1)

    return Linearity(
        inl=inl,
        dnl=dnl,
        inl_max_lsb=max(inl, key=abs),
        dnl_min_lsb=min(dnl),
        dnl_max_lsb=max(dnl),
        offset_lsb=float(intercept + slope * MID_SCALE - MID_SCALE),
        msb_transition_error_lsb=levels[MID_SCALE - 1] - MID_SCALE,
        gain_error_lsb=span - (TOP_CODE - 1),
        missing_codes=missing,
    )
