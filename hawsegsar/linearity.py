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


# Worst figures resolved by dense scans

RESOLVED_STEP = 1 / 32
MOST_REFINEMENTS = 12
FIRST_PASS_WIDTH = 16


def _transition_errors(levels, transitions):
    """Largest error of each read transition, half the spacing of the samples on either side of it."""
    spacing = numpy.diff(levels)
    errors = {}
    for code, level in transitions.items():
        index = int(numpy.clip(numpy.searchsorted(levels, level), 1, len(levels) - 1))
        around = spacing[max(index - 2, 0):index + 1]
        errors[code] = float(around.max()) / 2
    return errors


def _candidates(found, errors, resolved, width):
    """Transitions to scan densely next: of those whose reading, within its error, could still set a worst
    figure beyond the worst that dense transitions already give, the `width` that could go furthest, for each
    of the INL, the lowest DNL and the highest DNL."""
    fine = {code for code, error in errors.items() if error <= resolved / 2 + 1e-9}

    # the end points set the line that every INL and DNL is read against
    wanted = {1, TOP_CODE} - fine

    inl = {code: abs(value) for code, value in zip(range(1, FULL_SCALE_CODES), found.inl)}
    settled = max((inl[code] for code in fine), default=-math.inf)
    reach = {code: inl[code] + errors[code] for code in inl if code not in fine}
    wanted |= set(sorted((code for code in reach if reach[code] > settled), key=reach.get, reverse=True)[:width])

    dnl = dict(zip(range(1, FULL_SCALE_CODES - 1), found.dnl))
    both = {code for code in dnl if code in fine and code + 1 in fine}
    coarse = [code for code in dnl if code not in both]
    error = {code: errors[code] + errors[code + 1] for code in coarse}
    for sign, settled in ((1, min((dnl[code] for code in both), default=math.inf)),
                          (-1, -max((dnl[code] for code in both), default=-math.inf))):
        reach = {code: sign * dnl[code] - error[code] for code in coarse}
        beyond = sorted((code for code in coarse if reach[code] < settled), key=reach.get)[:width]
        for code in beyond:
            wanted |= {code, code + 1} - fine
    return wanted


def resolved_linearity(levels, codes, convert, resolved=RESOLVED_STEP):
    """Linearity of a ramp whose worst INL and DNL (both ends) are read from transitions sampled every
    `resolved` LSB or closer.

    Each pass scans a window around the transitions that could still set a worst figure, at the points of the
    resolved step's grid that the ramp lacks, with convert(levels) giving their codes. Levels must lie on that
    grid. A pass takes twice as many transitions as the one before, the furthest first. A ramp that needs more
    than MOST_REFINEMENTS passes fails."""
    grid = {round(level / resolved): code for level, code in zip(levels, codes)}
    if any(abs(key * resolved - level) > 1e-9 for key, level in zip(grid, levels)) or len(grid) != len(levels):
        raise MeasurementError(f"the ramp's levels are not distinct points of a {resolved:g} LSB grid")
    for refinement in range(MOST_REFINEMENTS + 1):
        keys = sorted(grid)
        ramp = numpy.array([key * resolved for key in keys])
        transitions = code_density_transitions(ramp, [grid[key] for key in keys])
        found = linearity(transitions)
        errors = _transition_errors(ramp, transitions)
        wanted = _candidates(found, errors, resolved, FIRST_PASS_WIDTH << refinement)
        if not wanted:
            return found
        window = set()
        for code in wanted:
            reach = errors[code] + resolved
            window |= set(range(math.floor((transitions[code] - reach) / resolved),
                                math.ceil((transitions[code] + reach) / resolved) + 1))
        window = sorted(key for key in window if keys[0] < key < keys[-1] and key not in grid)
        if not window:
            raise MeasurementError(f"transitions {sorted(wanted)[:4]} are not resolved, yet their windows are scanned")
        added = convert([key * resolved for key in window])
        if len(added) != len(window):
            raise MeasurementError(f"{len(window)} levels scanned densely but {len(added)} codes came back")
        grid.update({key: _code(code) for key, code in zip(window, added)})
    raise MeasurementError(f"the worst figures are still not resolved to {resolved:g} LSB after "
                           f"{MOST_REFINEMENTS} dense scans")
