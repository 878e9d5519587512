"""Known answers of the ramp linearity measurement."""

import math

import numpy
import pytest

from hawsegsar.linearity import code_density_transitions, linearity, resolved_linearity
from hawsegsar.measure import MeasurementError

IDEAL = numpy.arange(1, 1024, dtype=float)


def ramp(step, start=-1.0, stop=1025.0):
    """Levels at the middle of equal cells, so the cell edges fall on multiples of the step."""
    return start + (numpy.arange(round((stop - start) / step)) + 0.5) * step


def quantise(levels, transitions=IDEAL):
    return numpy.searchsorted(transitions, levels, side="right")


def measured(transitions, step=1 / 8):
    levels = ramp(step)
    return code_density_transitions(levels, quantise(levels, transitions))


def with_levels(changes):
    transitions = {code: float(code) for code in range(1, 1024)}
    transitions.update(changes)
    return transitions


def test_ideal_ramp_is_linear():
    transitions = measured(IDEAL)
    assert [transitions[code] for code in range(1, 1024)] == pytest.approx(IDEAL, abs=1e-9)
    result = linearity(transitions)
    assert max(map(abs, result.inl)) < 1e-9
    assert max(map(abs, result.dnl)) < 1e-9
    assert len(result.inl) == 1023 and len(result.dnl) == 1022
    assert result.offset_lsb == pytest.approx(0, abs=1e-9)
    assert result.gain_error_lsb == pytest.approx(0, abs=1e-9)
    assert result.missing_codes == []


def test_dense_region_gives_same_transitions():
    # an uneven quantiser, on a ramp that is dense from 383.5 to 512.5 and coarse elsewhere
    uneven = IDEAL + 0.25 * (IDEAL % 3 - 1)
    coarse = ramp(1 / 4)
    dense = ramp(1 / 64, 383.5, 512.5)
    levels = numpy.concatenate((coarse[coarse < 383.5], dense, coarse[coarse > 512.5]))
    scanned = code_density_transitions(levels, quantise(levels, uneven))
    uniform = measured(uneven, 1 / 4)
    assert [scanned[code] for code in range(1, 1024)] == pytest.approx(uneven, abs=1e-9)
    assert scanned == pytest.approx(uniform, abs=1e-9)


def test_wide_code_gives_dnl_and_inl():
    # code 300 is 1.5 LSB wide and code 301 is 0.5 LSB wide
    uneven = IDEAL.copy()
    uneven[300] = 301.5
    result = linearity(measured(uneven))
    assert result.dnl[299] == pytest.approx(0.5, abs=1e-9)
    assert result.dnl[300] == pytest.approx(-0.5, abs=1e-9)
    assert result.inl[300] == pytest.approx(0.5, abs=1e-9)
    assert result.inl[299] == pytest.approx(0, abs=1e-9)
    assert result.inl_max_lsb == pytest.approx(0.5, abs=1e-9)
    assert (result.dnl_min_lsb, result.dnl_max_lsb) == pytest.approx((-0.5, 0.5), abs=1e-9)
    assert result.msb_transition_error_lsb == pytest.approx(0, abs=1e-9)
    assert result.offset_lsb == pytest.approx(0, abs=2e-3)
    assert result.missing_codes == []


def test_missing_code_gives_minus_one():
    uneven = IDEAL.copy()
    uneven[699] = uneven[700] = 700.5
    result = linearity(measured(uneven))
    assert result.missing_codes == [700]
    assert result.dnl[698:701] == pytest.approx([0.5, -1, 0.5], abs=1e-9)
    assert result.dnl_min_lsb == pytest.approx(-1, abs=1e-9)


@pytest.mark.parametrize("shift, offset", [(0.3, -0.3), (-0.3, 0.3)])
def test_offset_sign(shift, offset):
    # a code that comes early (the input shifted up) has its transition below the ideal level
    levels = ramp(0.1)
    result = linearity(code_density_transitions(levels, quantise(levels + shift)))
    assert result.offset_lsb == pytest.approx(offset, abs=1e-6)
    assert result.msb_transition_error_lsb == pytest.approx(offset, abs=1e-6)
    assert result.gain_error_lsb == pytest.approx(0, abs=1e-6)
    assert result.inl_max_lsb == pytest.approx(0, abs=1e-6)


def test_gain_error_and_offset_of_a_stretched_line():
    result = linearity({code: 1 + (code - 1) * 1.002 for code in range(1, 1024)})
    assert result.gain_error_lsb == pytest.approx(2.044, abs=1e-9)
    assert result.offset_lsb == pytest.approx(1.022, abs=1e-9)
    assert result.msb_transition_error_lsb == pytest.approx(1.022, abs=1e-9)
    assert max(map(abs, result.inl)) < 1e-9
    assert max(map(abs, result.dnl)) < 1e-9


@pytest.mark.parametrize("moved, other", [(0.6, -0.2), (-0.2, 0.6)])
def test_offset_reads_the_line_not_the_pinned_transition(moved, other):
    # T[512] alone moved by one amount, every other transition by another: the line follows the others
    transitions = {code: code + other for code in range(1, 1024)}
    transitions[512] = 512 + moved
    result = linearity(transitions)
    assert result.msb_transition_error_lsb == pytest.approx(moved, abs=1e-9)
    assert result.offset_lsb == pytest.approx(other + (moved - other) / 1023, abs=1e-6)


def test_offset_of_a_tilted_line_is_read_at_mid_scale():
    # 0.4 LSB late at mid-scale with 3 LSB of gain error, and a bow of 0.5 LSB whose mean (1/pi) the line keeps
    transitions = {code: code + 0.4 + 3.0 * (code - 512) / 1022 + 0.5 * math.sin(math.pi * (code - 1) / 1022)
                   for code in range(1, 1024)}
    result = linearity(transitions)
    assert result.offset_lsb == pytest.approx(0.4 + 1 / math.pi, abs=2e-3)
    assert result.msb_transition_error_lsb == pytest.approx(0.9, abs=1e-5)


@pytest.mark.parametrize("codes, transition", [
    ((299, 300, 299, 300), 300.0),
    ((300, 299, 300, 299), 300.0),
    ((299, 299, 299, 300), 300.125),
])
def test_flickering_codes_are_counted_by_width(codes, transition):
    levels = ramp(1 / 8)
    found = quantise(levels)
    near = numpy.flatnonzero((levels > 299.75) & (levels < 300.25))
    found[near] = codes
    transitions = code_density_transitions(levels, found)
    assert transitions[300] == pytest.approx(transition, abs=1e-9)
    assert (transitions[299], transitions[301]) == pytest.approx((299, 301), abs=1e-9)


@pytest.mark.parametrize("changes, worst", [
    ({200: 199.3, 600: 600.4}, -0.7),
    ({200: 200.4, 600: 599.3}, -0.7),
    ({200: 200.7, 600: 599.6}, 0.7),
    ({200: 200.4, 600: 600.7}, 0.7),
    ({200: 200.5, 600: 599.5}, 0.5),
    ({200: 199.5, 600: 600.5}, -0.5),
])
def test_worst_inl_keeps_sign_in_both_orders(changes, worst):
    assert linearity(with_levels(changes)).inl_max_lsb == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("changes", [{200: 199.6, 600: 600.2}, {200: 200.2, 600: 599.6}],
                         ids=["larger first", "larger second"])
def test_dnl_extremes_in_both_orders(changes):
    result = linearity(with_levels(changes))
    assert (result.dnl_min_lsb, result.dnl_max_lsb) == pytest.approx((-0.4, 0.4), abs=1e-9)


LEVELS = list(ramp(1 / 2))
CODES = [int(code) for code in quantise(ramp(1 / 2))]


def replaced(values, index, value):
    values = list(values)
    values[index] = value
    return values


@pytest.mark.parametrize("levels, codes", [
    (LEVELS, CODES[:-1]),
    (LEVELS[:1], CODES[:1]),
    (replaced(LEVELS, 10, LEVELS[9]), CODES),
    (replaced(LEVELS, 10, LEVELS[8]), CODES),
    (replaced(LEVELS, 10, math.nan), CODES),
    (replaced(LEVELS, -1, math.inf), CODES),
    (LEVELS, replaced(CODES, 10, 2.5)),
    (LEVELS, replaced(CODES, 10, -1)),
    (LEVELS, replaced(CODES, 10, 1024)),
    (LEVELS, replaced(CODES, 10, None)),
    (LEVELS[4:], CODES[4:]),
    (LEVELS[:-4], CODES[:-4]),
], ids=["lengths", "one sample", "flat level", "falling level", "nan level", "infinite level", "half code",
        "negative code", "code above range", "no code", "no code 0", "no code 1023"])
def test_bad_ramp_fails(levels, codes):
    with pytest.raises(MeasurementError):
        code_density_transitions(levels, codes)


@pytest.mark.parametrize("transitions", [
    {code: float(code) for code in range(1, 1023)},
    with_levels({512: math.nan}),
    with_levels({1023: 1.0}),
    list(range(1, 1024)),
], ids=["missing level", "nan level", "no span", "not by code"])
def test_bad_transitions_fail(transitions):
    with pytest.raises(MeasurementError):
        linearity(transitions)


# worst figures resolved by dense scans

def grid_ramp(step, start=-2.0, stop=1026.0):
    """Levels on multiples of the step, as the model's scans are."""
    return list(start + numpy.arange(round((stop - start) / step)) * step)


def converter(changes):
    transitions = numpy.array([with_levels(changes)[code] for code in range(1, 1024)])
    scanned = []

    def convert(levels):
        scanned.append(len(levels))
        return list(quantise(numpy.asarray(levels), transitions))

    return transitions, convert, scanned


@pytest.mark.parametrize("changes", [{300: 300.4, 700: 699.77}, {300: 299.77, 700: 700.4}])
def test_resolved_worst_figures_known_answer(changes):
    # +0.4 LSB at one transition and -0.23 at another, in either order: INL +0.4, DNL -0.4 and +0.4
    transitions, convert, scanned = converter(changes)
    levels = grid_ramp(1 / 4)
    coarse = linearity(code_density_transitions(levels, quantise(numpy.asarray(levels), transitions)))
    assert coarse.inl_max_lsb != pytest.approx(0.4, abs=1 / 32)
    found = resolved_linearity(levels, list(quantise(numpy.asarray(levels), transitions)), convert)
    assert found.inl_max_lsb == pytest.approx(0.4, abs=1 / 32)
    assert found.dnl_min_lsb == pytest.approx(-0.4, abs=1 / 32)
    assert found.dnl_max_lsb == pytest.approx(0.4, abs=1 / 32)
    assert 0 < sum(scanned) < 2000


def test_resolved_worst_keeps_its_sign():
    transitions, convert, _ = converter({500: 499.6})
    levels = grid_ramp(1 / 8)
    found = resolved_linearity(levels, list(quantise(numpy.asarray(levels), transitions)), convert)
    assert found.inl_max_lsb == pytest.approx(-0.4, abs=1 / 32)


def test_resolution_needs_levels_on_its_grid():
    levels = [level + 0.01 for level in grid_ramp(1 / 4)]
    with pytest.raises(MeasurementError):
        resolved_linearity(levels, list(quantise(numpy.asarray(levels))), lambda dense: list(quantise(numpy.asarray(dense))))


def test_dense_scan_that_returns_too_few_codes_fails():
    transitions, _, _ = converter({300: 300.4})
    levels = grid_ramp(1 / 4)
    with pytest.raises(MeasurementError):
        resolved_linearity(levels, list(quantise(numpy.asarray(levels), transitions)), lambda dense: [0] * (len(dense) - 1))


def test_dense_scan_with_garbled_codes_fails():
    transitions, _, _ = converter({300: 300.4})
    levels = grid_ramp(1 / 4)
    with pytest.raises(MeasurementError):
        resolved_linearity(levels, list(quantise(numpy.asarray(levels), transitions)), lambda dense: [2000] * len(dense))
