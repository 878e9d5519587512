"""The sequencer's calibration and conversion searches, run on the block-run figures of one corner."""

import bisect
import math
from dataclasses import dataclass, field

from hawsegsar.measure import FULL_SCALE_CODES, LSB_VOLTS

SEGMENT_BITS = ("seg2", "seg1", "seg0")
FINE_CODE_BITS = ("bit3", "bit2", "bit1", "bit0")
OFFSET_BITS = tuple(f"offset{bit}" for bit in range(8, -1, -1))
SLOPE_BITS = tuple(f"slope{bit}" for bit in range(6, -1, -1))
FINE_BITS = SEGMENT_BITS + FINE_CODE_BITS + OFFSET_BITS + SLOPE_BITS

CALIBRATION_COARSE = 8
OFFSET_CENTRE = 256
SLOPE_ZERO_DRIVE = 64


class CalibrationError(ValueError):
    """The figures can't give a calibration or a conversion."""


def dac_level(coarse, centre=True):
    """Coarse DAC level in volts (differential) for a code, with the centre half-unit if it is switched."""
    return 0.1 * coarse - 0.8 + (0.05 if centre else 0.0)


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CalibrationError(f"{what} is {value!r}, not a finite number")
    return float(value)


def interpolate(inputs, outputs, u):
    """A curve's output at u, linear between its points. An input outside the curve raises, because it stops there."""
    _finite(u, "the amplifier input")
    if not inputs[0] <= u <= inputs[-1]:
        raise CalibrationError(f"amplifier input {u * 1e3:.2f} mV is outside the curve "
                               f"({inputs[0] * 1e3:.1f} to {inputs[-1] * 1e3:.1f} mV)")
    index = min(max(bisect.bisect_right(inputs, u), 1), len(inputs) - 1)
    u0, u1, a0, a1 = inputs[index - 1], inputs[index], outputs[index - 1], outputs[index]
    return a0 + (a1 - a0) * (u - u0) / (u1 - u0)


@dataclass(frozen=True)
class FineArray:
    """alpha and F referred to the amplifier output, in volts. F = f0 - sum(bit * step)."""
    alpha: float
    f0: float
    steps: dict

    def __post_init__(self):
        if _finite(self.alpha, "alpha") <= 0:
            raise CalibrationError(f"alpha is {self.alpha}, so the fine array does not pass the amplifier output")
        _finite(self.f0, "F0")
        missing = [bit for bit in FINE_BITS if bit not in self.steps]
        if missing:
            raise CalibrationError(f"no step for {', '.join(missing)}")
        for bit in FINE_BITS:
            _finite(self.steps[bit], f"the step of {bit}")

    def level(self, segment, fine_code, offset, slope_drive):
        codes = ((SEGMENT_BITS, segment), (FINE_CODE_BITS, fine_code), (OFFSET_BITS, offset), (SLOPE_BITS, slope_drive))
        total = 0.0
        for names, code in codes:
            if not 0 <= code < 1 << len(names):
                raise CalibrationError(f"code {code} does not fit {names[0]}..{names[-1]}")
            for position, name in enumerate(names):
                if code >> (len(names) - 1 - position) & 1:
                    total += self.steps[name]
        return self.f0 - total


@dataclass(frozen=True)
class Model:
    """Amplifier DC curve A(u), sampler gain k and DAC level errors, fine array and comparator input offset."""
    u: list
    a: list
    k: float
    dac_errors: dict
    fine: FineArray
    comparator_offset: float = 0.0

    def __post_init__(self):
        if len(self.u) != len(self.a) or len(self.u) < 2:
            raise CalibrationError("the amplifier curve needs two or more points, one output each")
        for index, (u, a) in enumerate(zip(self.u, self.a)):
            _finite(u, f"amplifier input {index}")
            _finite(a, f"amplifier output {index}")
        if any(later <= earlier for earlier, later in zip(self.u, self.u[1:])):
            raise CalibrationError("the amplifier curve's inputs must rise")
        if _finite(self.k, "k") <= 0:
            raise CalibrationError(f"k is {self.k}")
        for code, error in self.dac_errors.items():
            _finite(error, f"the DAC level error of coarse code {code}")
        _finite(self.comparator_offset, "the comparator offset")

    def amplifier(self, u):
        return interpolate(self.u, self.a, u)

    def amplifier_input(self, level, coarse):
        """u = k * (DAC - input) for an input in output-code units, with the centre half-unit switched."""
        if coarse not in self.dac_errors:
            raise CalibrationError(f"no DAC level of coarse code {coarse}")
        volts = (_finite(level, "the input level") - FULL_SCALE_CODES / 2) * LSB_VOLTS
        return self.k * (dac_level(coarse) + self.dac_errors[coarse] - volts)

    def decision(self, u, segment, fine_code, offset, slope_drive):
        """High when alpha * (F - A(u)) is above the comparator's input offset."""
        difference = self.fine.level(segment, fine_code, offset, slope_drive) - self.amplifier(u)
        return self.fine.alpha * difference > self.comparator_offset


def binary_search(width, decide):
    """MSB first, each trial bit kept when the decision is high, as the sequencer's fine searches do."""
    trial = 0
    for bit in range(width - 1, -1, -1):
        trial |= 1 << bit
        if not decide(trial):
            trial &= ~(1 << bit)
    return trial


def slope_drive(slope, fine_code):
    """64 + round(slope * (d - 4) / 8), rounded half away from zero."""
    product = slope * (fine_code - 4)
    rounded = (abs(product) + 4) >> 3
    return SLOPE_ZERO_DRIVE + (-rounded if product < 0 else rounded)


def endpoint(index):
    """Output-code level of calibration endpoint k."""
    return FULL_SCALE_CODES / 2 + 8 * index


@dataclass
class Calibration:
    offsets: list = field(default_factory=lambda: [OFFSET_CENTRE] * 8)
    slopes: list = field(default_factory=lambda: [0] * 8)
    rail: bool = False


def calibrate(model, slope_segments=(7,)):
    """Offset codes of all eight segments, then the slope codes asked for. The others stay 0."""
    result = Calibration()
    for segment in range(8):
        u = model.amplifier_input(endpoint(segment), CALIBRATION_COARSE)
        code = binary_search(9, lambda trial: model.decision(u, segment, 4, trial, SLOPE_ZERO_DRIVE))
        result.offsets[segment] = code
        result.rail |= code in (0, 511)
    for segment in slope_segments:
        u = model.amplifier_input(endpoint(segment + 1), CALIBRATION_COARSE)
        offset = result.offsets[segment]
        trial = binary_search(6, lambda trial: model.decision(u, segment, 12, offset, 32 + trial))
        result.slopes[segment] = trial - 32
        result.rail |= trial in (0, 63)
    return result


@dataclass(frozen=True)
class Conversion:
    coarse: int
    segment: int
    fine: int
    code: int


def convert(model, calibration, level, coarse):
    """Segment search with each trial segment's offset, then the in-segment search with its offset and slope."""
    u = model.amplifier_input(level, coarse)
    segment = binary_search(3, lambda trial: model.decision(u, trial, 4, calibration.offsets[trial], SLOPE_ZERO_DRIVE))
    offset, slope = calibration.offsets[segment], calibration.slopes[segment]
    fine = binary_search(4, lambda trial: model.decision(u, segment, trial, offset, slope_drive(slope, trial)))
    code = min(max(64 * coarse + 8 * segment + fine - 4, 0), FULL_SCALE_CODES - 1)
    return Conversion(coarse, segment, fine, code)


def codes_hex(calibration):
    """Register writes for the tester, {address, data} in four hex digits a line, ended by all ones."""
    lines = []
    for address, offset in enumerate(calibration.offsets):
        if not 0 <= offset < 512:
            raise CalibrationError(f"offset code {offset} of segment {address} is outside 0..511")
        lines.append(f"{address << 9 | offset:04x}")
    for segment, slope in enumerate(calibration.slopes):
        if not -32 <= slope < 32:
            raise CalibrationError(f"slope code {slope} of segment {segment} is outside -32..31")
        lines.append(f"{(8 + segment) << 9 | slope & 0x3f:04x}")
    lines.append("3fff")
    return "\n".join(lines) + "\n"


def worst_disagreement(points, transient, steady):
    """(largest |transient - steady|, the point where it is). The first of equal errors is kept."""
    if not points or not len(points) == len(transient) == len(steady):
        raise CalibrationError("the comparison needs one transient and one DC value at each point")
    worst = None
    for point, moving, settled in zip(points, transient, steady):
        error = abs(_finite(moving, f"the transient value at {point}") - _finite(settled, f"the DC value at {point}"))
        if worst is None or error > worst[0]:
            worst = (error, point)
    return worst
