"""Dynamic figures of the converter from a coherent sine record."""

import math
from dataclasses import dataclass

import numpy

from hawsegsar.measure import FULL_SCALE_CODES, MeasurementError

SHORTEST_RECORD = 64


@dataclass(frozen=True)
class ToneFigures:
    """Figures of one record. Levels in dB are relative to the signal, except signal_dbfs."""
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    spur_bin: int


def _whole(value, name):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasurementError(f"{name} {value} is not a whole number") from None
    if whole != value:
        raise MeasurementError(f"{name} {value} is not a whole number")
    return whole


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} {value} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} {value} is not a finite positive number")
    return number


def _record_length(samples):
    samples = _whole(samples, "record length")
    if samples < SHORTEST_RECORD or samples & (samples - 1):
        raise MeasurementError(f"a record of {samples} samples is not a power of two of {SHORTEST_RECORD} or more")
    return samples


def coherent_cycles(samples, sample_rate, target_frequency):
    """(cycles, tone frequency) of the coherent record nearest the target frequency.

    The cycle count is odd, so it shares no factor with the power-of-two record, and stays below half the
    record. Of two equally near counts the lower is taken.
    """
    samples = _record_length(samples)
    sample_rate = _positive(sample_rate, "sample rate")
    target_frequency = _positive(target_frequency, "target frequency")
    if target_frequency >= sample_rate / 2:
        raise MeasurementError(f"target frequency {target_frequency} is not below half the sample rate")

    ideal = target_frequency * samples / sample_rate
    lower = math.floor(ideal)
    if lower % 2 == 0:
        lower -= 1
    upper = lower + 2
    if lower < 1 or (upper < samples // 2 and upper - ideal < ideal - lower):
        cycles = upper
    else:
        cycles = lower
    return cycles, cycles * sample_rate / samples


def tone_figures(codes, cycles, full_scale_codes=FULL_SCALE_CODES):
    """SNDR, SFDR, ENOB and signal level of a coherent record of output codes.

    The mean is removed and no window is applied, so every bin from 1 to N/2 other than the signal bin
    counts as noise and distortion. The signal level is relative to a sine of amplitude full_scale_codes / 2.
    """
    try:
        record = numpy.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record is not a list of numbers") from None
    if record.ndim != 1:
        raise MeasurementError("the record must be a single list of codes")
    samples = _record_length(len(record))
    full_scale_codes = _whole(_positive(full_scale_codes, "full scale"), "full scale")
    if not numpy.all(numpy.isfinite(record)):
        raise MeasurementError(f"code {float(record[~numpy.isfinite(record)][0])} is not a finite number")
    outside = (record < 0) | (record > full_scale_codes - 1)
    if numpy.any(outside):
        raise MeasurementError(f"code {float(record[outside][0])} is outside 0..{full_scale_codes - 1}")
    cycles = _whole(cycles, "cycle count")
    if not 1 <= cycles < samples // 2:
        raise MeasurementError(f"{cycles} cycles is not in 1..{samples // 2 - 1}")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles share a factor with {samples} samples, so the record is not coherent")

    # single-sided power per bin
    spectrum = numpy.fft.rfft(record - record.mean())
    power = 2 * numpy.abs(spectrum) ** 2 / samples ** 2
    power[-1] /= 2  # the Nyquist bin has no mirror image

    # signal and spurs, DC left out
    signal = power[cycles]
    others = power[1:].copy()
    others[cycles - 1] = 0.0
    spur_bin = int(numpy.argmax(others)) + 1
    spur = others[spur_bin - 1]
    if spur >= signal:
        raise MeasurementError(f"the largest bin is {spur_bin}, not the signal bin {cycles}, so the record is garbled")
    if spur == 0:
        raise MeasurementError("the record has no noise at all, so it is not a converter's output")
    noise = others.sum()

    sndr = 10 * math.log10(signal / noise)
    return ToneFigures(
        sndr_db=sndr,
        sfdr_db=10 * math.log10(signal / spur),
        enob=(sndr - 1.76) / 6.02,
        signal_dbfs=10 * math.log10(signal / ((full_scale_codes / 2) ** 2 / 2)),
        spur_bin=spur_bin,
    )


def walden_fom(power_watts, enob, sample_rate):
    """Walden figure of merit P / (2^ENOB fs), in joules per conversion step."""
    power_watts = _positive(power_watts, "power")
    enob = _positive(enob, "ENOB")
    sample_rate = _positive(sample_rate, "sample rate")
    return power_watts / (2 ** enob * sample_rate)


SHORTEST_HELD_RECORD = 16


@dataclass(frozen=True)
class HarmonicFigures:
    """Harmonic levels in dBc (negative) and their bins after folding, keyed by order. sfdr_dbc is the signal
    over the largest spur of any bin, so it is positive."""
    levels_dbc: dict
    bins: dict
    sfdr_dbc: float
    spur_bin: int


def folded_bin(order, cycles, samples):
    """The bin in 0..N/2 that harmonic order of a tone in bin cycles lands in after sampling."""
    position = order * cycles % samples
    return min(position, samples - position)


def harmonic_figures(record, cycles, harmonics=(2, 3)):
    """Harmonic distortion and SFDR of a coherent record of a sampled sine, in volts or any other unit.

    The mean is removed and no window is applied. Every harmonic must fold into a bin of its own, away from
    DC and the signal, and at least 99 % of the record's AC power must be in the signal bin."""
    try:
        values = numpy.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record is not a list of numbers") from None
    if values.ndim != 1:
        raise MeasurementError("the record must be a single list of samples")
    samples = len(values)
    if samples < SHORTEST_HELD_RECORD:
        raise MeasurementError(f"a record of {samples} samples is shorter than {SHORTEST_HELD_RECORD}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"sample {float(values[~numpy.isfinite(values)][0])} is not a finite number")
    cycles = _whole(cycles, "cycle count")
    if not 1 <= cycles < samples / 2:
        raise MeasurementError(f"{cycles} cycles is not between 1 and half of {samples} samples")
    if math.gcd(cycles, samples) != 1:
        raise MeasurementError(f"{cycles} cycles share a factor with {samples} samples, so the record is not coherent")

    # each harmonic's own bin
    orders = [_whole(order, "harmonic order") for order in harmonics]
    if not orders or len(set(orders)) != len(orders) or min(orders) < 2:
        raise MeasurementError(f"harmonics {list(harmonics)} must be distinct orders of 2 or more")
    bins = {order: folded_bin(order, cycles, samples) for order in orders}
    taken = {0: "DC", cycles: "the signal"}
    for order, place in bins.items():
        if place in taken:
            raise MeasurementError(f"harmonic {order} folds into bin {place}, which holds {taken[place]}")
        taken[place] = f"harmonic {order}"

    # single-sided power per bin
    spectrum = numpy.fft.rfft(values - values.mean())
    power = 2 * numpy.abs(spectrum) ** 2 / samples ** 2
    if samples % 2 == 0:
        power[-1] /= 2

    signal = power[cycles]
    others = power[1:].copy()
    others[cycles - 1] = 0.0
    if not signal > 0 or others.sum() > 0.01 * signal:
        raise MeasurementError(f"bin {cycles} holds less than 99 % of the record's power, so it is not a coherent tone")
    spur_bin = int(numpy.argmax(others)) + 1
    levels = {order: power[place] for order, place in bins.items()}
    if others[spur_bin - 1] == 0 or min(levels.values()) == 0:
        raise MeasurementError("a harmonic bin is exactly zero, so the record is not a sampled signal")
    return HarmonicFigures(
        levels_dbc={order: 10 * math.log10(level / signal) for order, level in levels.items()},
        bins=bins,
        sfdr_dbc=10 * math.log10(signal / others[spur_bin - 1]),
        spur_bin=spur_bin,
    )
