"""Every block run that the model takes, at one corner and mismatch sample, and at each clock rate asked for."""

import math
from dataclasses import dataclass

from hawsegsar.blockruns import (BOLTZMANN, COARSE_SAMPLING_CAP, PERIOD, amp_curve, comparator_offset,
                                 comparator_timing, noise_figures)
from hawsegsar.sampler_conversion import sampler_conversion
from hawsegsar.sampler_tone import sampler_tone
from hawsegsar.settling import amp_settling, fine_steps


@dataclass(frozen=True)
class ClockFigures:
    """Figures read at one clock rate's own instants."""
    sampler: object
    fine: object
    fine_common_mode: tuple
    coarse_common_mode: float
    coarse_settling: object
    fine_settling: object
    timing: tuple


@dataclass(frozen=True)
class ModelFigures:
    curve: object
    clocks: dict
    comparator_offset_coarse: float
    comparator_offset_fine: float
    tone: object
    noise_amplifier: float
    noise_comparator: float
    noise_sampled: float
    temperature: float

    @property
    def first(self):
        return next(iter(self.clocks.values()))


def characterise(setting, periods=(PERIOD,), tone=False):
    """Block runs in order, each feeding the next its operating point. The comparator's offset is taken at the
    common mode of each phase, and its timing at each clock rate. tone adds the sampler's track-and-hold run,
    which only a moving input needs."""
    curve = amp_curve(setting)
    clocks = {}
    for period in periods:
        sampler = sampler_conversion(setting, period)
        array, common, coarse_common = fine_steps(setting, curve.output_common_mode, period)
        coarse_settling = amp_settling(setting, period, released=True)
        fine_settling = amp_settling(setting, period, released=False)
        clocks[period] = [sampler, array, common, coarse_common, coarse_settling, fine_settling]

    first = clocks[periods[0]]
    fine_middle = (first[2][0] + first[2][1]) / 2
    offset_fine = comparator_offset(setting, fine_middle)
    offset_coarse = comparator_offset(setting, first[3], "coarse_phase", near=offset_fine)
    for period in periods:
        clocks[period] = ClockFigures(*clocks[period], comparator_timing(setting, fine_middle, offset_fine, period))

    slowest = max(figures.timing[0] for figures in clocks.values())
    noise_amplifier, noise_comparator = noise_figures(setting, 1 / (2 * slowest), fine_middle)
    noise_sampled = math.sqrt(2 * BOLTZMANN * (273.15 + setting.temperature) / COARSE_SAMPLING_CAP)
    held = sampler_tone(setting) if tone else None
    return ModelFigures(curve, clocks, offset_coarse, offset_fine, held, noise_amplifier, noise_comparator,
                        noise_sampled, setting.temperature)
