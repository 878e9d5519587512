"""Known answers of the sine-record figures."""

import math

import numpy
import pytest

from hawsegsar.measure import MeasurementError
from hawsegsar.spectrum import coherent_cycles, tone_figures, walden_fom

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
