"""Known answers of the sine-record figures."""

import math

import numpy
import pytest

from hawsegsar.measure import MeasurementError
from hawsegsar.spectrum import coherent_cycles, folded_bin, harmonic_figures, tone_figures, walden_fom

SAMPLES = 4096
CYCLES = 331


def sine(dbfs=-1.0, harmonics=None, quantised=True, cycles=CYCLES):
    """A record around mid-scale, with harmonics given as {order: level in dBc}."""
    phase = 2 * math.pi * cycles * numpy.arange(SAMPLES) / SAMPLES
    amplitude = 512 * 10 ** (dbfs / 20)
    levels = 512 + amplitude * numpy.sin(phase)
    for order, dbc in (harmonics or {}).items():
        levels += amplitude * 10 ** (dbc / 20) * numpy.sin(order * phase)
    return numpy.floor(levels) if quantised else levels


@pytest.mark.parametrize("samples, rate, target, cycles", [
    (4096, 1e6, 10e3, 41),
    (1024, 1024.0, 40.0, 39),
    (1024, 1024.0, 40.2, 41),
    (1024, 1e6, 1.0, 1),
    (64, 64.0, 31.9, 31),
])
def test_coherent_cycles(samples, rate, target, cycles):
    found, frequency = coherent_cycles(samples, rate, target)
    assert found == cycles
    assert frequency == pytest.approx(cycles * rate / samples, rel=1e-12)


@pytest.mark.parametrize("samples, rate, target", [
    (1000, 1e6, 10e3), (32, 1e6, 10e3), (4096, 0.0, 10e3), (4096, 1e6, -1.0), (4096, 1e6, 5e5), (4096, 1e6, math.nan),
])
def test_bad_coherent_request_fails(samples, rate, target):
    with pytest.raises(MeasurementError):
        coherent_cycles(samples, rate, target)


def test_quantised_sine_is_ten_bits():
    figures = tone_figures(sine(), CYCLES)
    assert figures.sndr_db == pytest.approx(60.96, abs=0.3)
    assert figures.enob == pytest.approx((figures.sndr_db - 1.76) / 6.02, abs=1e-12)
    assert figures.enob == pytest.approx(9.83, abs=0.05)
    assert figures.signal_dbfs == pytest.approx(-1.0, abs=0.02)
    assert figures.sfdr_db > 75


def test_third_harmonic_sets_sfdr():
    figures = tone_figures(sine(harmonics={3: -70.0}), CYCLES)
    assert figures.sfdr_db == pytest.approx(70.0, abs=0.5)
    assert figures.spur_bin == 3 * CYCLES


@pytest.mark.parametrize("harmonics, spur_bin", [
    ({2: -70.0, 3: -75.0}, 2 * CYCLES),
    ({2: -75.0, 3: -70.0}, 3 * CYCLES),
], ids=["larger first", "larger second"])
def test_largest_spur_in_both_orders(harmonics, spur_bin):
    figures = tone_figures(sine(harmonics=harmonics, quantised=False), CYCLES)
    assert figures.sfdr_db == pytest.approx(70.0, abs=0.01)
    assert figures.spur_bin == spur_bin


def test_walden_fom():
    assert walden_fom(1e-3, 10, 1e6) == pytest.approx(1e-3 / 1024 / 1e6, rel=1e-12)


@pytest.mark.parametrize("power, enob, rate", [
    (0.0, 10, 1e6), (1e-3, -1, 1e6), (1e-3, 10, 0.0), (math.nan, 10, 1e6), (1e-3, math.inf, 1e6), (1e-3, 10, None),
])
def test_bad_walden_input_fails(power, enob, rate):
    with pytest.raises(MeasurementError):
        walden_fom(power, enob, rate)


def replaced(values, index, value):
    values = numpy.array(values)
    values[index] = value
    return values


@pytest.mark.parametrize("codes, cycles", [
    (sine()[:1000], CYCLES),
    (sine()[:32], 1),
    (replaced(sine(), 7, math.nan), CYCLES),
    (replaced(sine(), 7, 1024), CYCLES),
    (replaced(sine(), 7, -1), CYCLES),
    (sine(), 0),
    (sine(), SAMPLES // 2),
    (sine(), 2.5),
    (sine(cycles=330), 330),
    (sine(), CYCLES + 2),
    (numpy.full(SAMPLES, 512.0), CYCLES),
], ids=["not a power of two", "too short", "nan code", "code above range", "negative code", "no cycles",
        "nyquist", "half cycle", "not coherent", "wrong bin", "no tone"])
def test_bad_record_fails(codes, cycles):
    with pytest.raises(MeasurementError):
        tone_figures(codes, cycles)


# harmonics of a held record in volts

HELD_SAMPLES = 74
HELD_CYCLES = 9


def held(harmonics, samples=HELD_SAMPLES, cycles=HELD_CYCLES, amplitude=0.713):
    """A sampled sine in volts with an offset, harmonics given as {order: level in dBc}, each with its own phase."""
    phase = 2 * math.pi * cycles * numpy.arange(samples) / samples + 0.3
    values = 0.01 + amplitude * numpy.sin(phase)
    for order, dbc in harmonics.items():
        values += amplitude * 10 ** (dbc / 20) * numpy.sin(order * phase + 0.1 * order)
    return values


def test_harmonics_known_answer():
    figures = harmonic_figures(held({2: -60.0, 3: -75.0}), HELD_CYCLES)
    assert figures.bins == {2: 18, 3: 27}
    assert figures.levels_dbc[2] == pytest.approx(-60.0, abs=0.1)
    assert figures.levels_dbc[3] == pytest.approx(-75.0, abs=0.1)
    assert figures.sfdr_dbc == pytest.approx(60.0, abs=0.1)
    assert figures.spur_bin == 18


def test_harmonics_swapped_come_back_swapped():
    figures = harmonic_figures(held({2: -75.0, 3: -60.0}), HELD_CYCLES)
    assert figures.levels_dbc[2] == pytest.approx(-75.0, abs=0.1)
    assert figures.levels_dbc[3] == pytest.approx(-60.0, abs=0.1)
    assert figures.sfdr_dbc == pytest.approx(60.0, abs=0.1)
    assert figures.spur_bin == 27


def test_harmonic_above_nyquist_folds_back():
    # 27 cycles in 64: HD2 at 54 folds to 10, HD3 at 81 aliases to 17
    assert folded_bin(2, 27, 64) == 10
    assert folded_bin(3, 27, 64) == 17
    figures = harmonic_figures(held({3: -70.0}, samples=64, cycles=27), 27)
    assert figures.bins == {2: 10, 3: 17}
    assert figures.levels_dbc[3] == pytest.approx(-70.0, abs=0.1)
    assert figures.spur_bin == 17


def test_harmonic_beyond_the_third_sets_sfdr():
    figures = harmonic_figures(held({2: -80.0, 3: -82.0, 5: -70.0}), HELD_CYCLES)
    assert figures.sfdr_dbc == pytest.approx(70.0, abs=0.1)
    assert figures.spur_bin == folded_bin(5, HELD_CYCLES, HELD_SAMPLES) == 29


@pytest.mark.parametrize("record, cycles, harmonics", [
    (held({3: -70.0}), 8, (2, 3)),
    (held({3: -70.0}), 11, (2, 3)),
    (0.713 * numpy.sin(2 * math.pi * 9.5 * numpy.arange(74) / 74), 9, (2, 3)),
    (held({3: -70.0})[:15], HELD_CYCLES, (2, 3)),
    (held({3: -70.0}).reshape(2, 37), HELD_CYCLES, (2, 3)),
    (numpy.where(numpy.arange(74) == 5, math.nan, held({3: -70.0})), HELD_CYCLES, (2, 3)),
    (held({3: -70.0}), HELD_CYCLES, (2, 2)),
    (held({3: -70.0}, samples=16, cycles=1), 1, (2, 14)),
    (held({3: -70.0}), 37, (2, 3)),
], ids=["shared factor", "wrong bin", "not whole cycles", "short", "two rows", "nan", "order twice",
        "harmonics share a bin", "cycles at nyquist"])
def test_bad_held_record_fails(record, cycles, harmonics):
    with pytest.raises(MeasurementError):
        harmonic_figures(record, cycles, harmonics)
