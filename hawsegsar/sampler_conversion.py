"""Coarse levels of the sampler at the fine sample, after each input's own trial path, for the model."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hawsegsar.blockruns import EDGE, INPUT_COMMON_MODE, BlockRunError, pwl, read_figures, run_deck
from hawsegsar.calibration import dac_level

DECK = Path(__file__).resolve().parents[1] / "benches" / "model" / "sampler_conversion.sp"

FRAME_CLOCKS = 8
CODES = range(16)
RESIDUES = (-0.025, 0.025)
K_CODE = 8
INPUT_STEP_DELAY = 2e-9

_INCLUDE = re.compile(r"^\.include\s+sampler_conversion\.inc\s*$", re.M)
_MAX_STEP = re.compile(r"^(tran\s+\S+\s+\S+\s+0\s+)(\S+)\s*$", re.M)


@dataclass(frozen=True)
class SamplerConversion:
    k: float
    points: dict


def trial_path(code):
    """Coarse codes of clocks 3 to 6 when every decision is right."""
    return [8, (code & 8) | 4, (code & 12) | 2, (code & 14) | 1]


def conversion_inputs(residues=RESIDUES):
    """(code, differential input) of each frame, the residue measured from the centred level."""
    return [(code, dac_level(code) + residue) for code in CODES for residue in residues]


def frame_clocks(code):
    """(track, centre, coarse code) for clocks 0 to 7 of one conversion."""
    clocks = [(1, 0, 0)] * 3
    clocks += [(0, 0, trial) for trial in trial_path(code)]
    clocks.append((0, 1, code))
    return clocks


def _edges(levels, period, high="{vdd}"):
    """pwl() of a control that takes levels[n] in clock n, each change a 100 ps edge at the clock's start."""
    points = [(0.0, high if levels[0] else 0)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = index * period
            points += [(time, high if levels[index - 1] else 0), (time + EDGE, high if levels[index] else 0)]
    return pwl(points)


def schedule(inputs, period):
    """Include text for the deck: a warm-up frame that repeats the first input, then one frame per input."""
    frames = [inputs[0]] + list(inputs)
    clocks = [clock for code, _ in frames for clock in frame_clocks(code)]

    # the input steps just after track rises and holds through the frame
    difference = [(0.0, frames[0][1])]
    for index, (_, volts) in enumerate(frames[1:], start=1):
        time = index * FRAME_CLOCKS * period + INPUT_STEP_DELAY
        difference += [(time, difference[-1][1]), (time + EDGE, volts)]
    sides = {side: pwl([(time, f"{INPUT_COMMON_MODE + sign * volts / 2:.9g}") for time, volts in difference])
             for side, sign in (("inp", 1), ("inn", -1))}

    lines = [
        f"* {len(frames)} frames of {FRAME_CLOCKS} clocks",
        f".param period={period:.9g} frames={len(frames)} frame_clocks={FRAME_CLOCKS}",
        f"vinp_source inp_source 0 {sides['inp']}",
        f"vinn_source inn_source 0 {sides['inn']}",
        f"v_track track_source 0 {_edges([track for track, _, _ in clocks], period)}",
        f"v_hold_top hold_top_source 0 {_edges([track for track, _, _ in clocks], period)}",
        f"v_centre centre_source 0 {_edges([centre for _, centre, _ in clocks], period)}",
    ]
    for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)):
        levels = [1 if code & weight else 0 for _, _, code in clocks]
        lines.append(f"v_coarse{bit} coarse{bit}_source 0 {_edges(levels, period)}")
    return "\n".join(lines) + "\n"


def deck_body(name, max_step=None):
    """The committed deck without its title line and .end, reading name.inc."""
    text = DECK.read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip() + "\n", flags=re.M)
    body, found = _INCLUDE.subn(f".include {name}.inc", body)
    if found != 1:
        raise BlockRunError(f"{DECK} does not include sampler_conversion.inc once")
    if max_step is not None:
        body, found = _MAX_STEP.subn(lambda match: f"{match[1]}{max_step:g}", body)
        if found != 1:
            raise BlockRunError(f"{DECK} has no tran line with a maximum step")
    return body


def run_frames(setting, period, inputs, name=None, max_step=None):
    """Top-plate difference at the fine sample of each input's frame, in volts."""
    name = name or f"sampler_conversion_{round(1e-6 / period)}mhz"
    (Path(setting.folder) / f"{name}.inc").write_text(schedule(inputs, period))
    text = run_deck(setting, name, deck_body(name, max_step), block="sampler")
    labels = [f"top_{frame}" for frame in range(1, len(inputs) + 1)]
    figures = read_figures(text, labels)
    return [figures[label] for label in labels]


def conversion_from_tops(inputs, tops):
    """k from the two outer inputs of code 8, and each input's error referred to the input with that k.

    top = k (dac(c) - v + error), dac(c) with the centre half-unit, so error = top / k - (dac(c) - v)."""
    if len(tops) != len(inputs):
        raise BlockRunError(f"{len(tops)} top-plate readings for {len(inputs)} inputs")
    if not all(isinstance(top, (int, float)) and math.isfinite(top) for top in tops):
        raise BlockRunError("a top-plate reading is not a finite number")
    low = [(volts, top) for (code, volts), top in zip(inputs, tops) if code == K_CODE
           and abs(volts - dac_level(K_CODE) - RESIDUES[0]) < 1e-9]
    high = [(volts, top) for (code, volts), top in zip(inputs, tops) if code == K_CODE
            and abs(volts - dac_level(K_CODE) - RESIDUES[-1]) < 1e-9]
    if len(low) != 1 or len(high) != 1:
        raise BlockRunError(f"the inputs hold no single pair at code {K_CODE} for k")
    k = (low[0][1] - high[0][1]) / (high[0][0] - low[0][0])
    if not math.isfinite(k) or k <= 0:
        raise BlockRunError(f"the sampler gives k = {k}, so the top plates do not follow the input")

    points = {}
    for (code, volts), top in zip(inputs, tops):
        points.setdefault(code, []).append((volts, top / k - (dac_level(code) - volts)))
    missing = [code for code in CODES if len(points.get(code, [])) < 2]
    if missing:
        raise BlockRunError(f"codes {missing} have fewer than two inputs")
    return SamplerConversion(k, {code: sorted(points[code]) for code in CODES})


def sampler_conversion(setting, period):
    """k and the error points of every coarse code at one clock period."""
    inputs = conversion_inputs()
    return conversion_from_tops(inputs, run_frames(setting, period, inputs))


def error_at(points, code, volts):
    """A code's error at an input: linear between its points, held at the end points' values outside them."""
    line = points.get(code)
    if not line:
        raise BlockRunError(f"no error points for code {code}")
    if volts <= line[0][0]:
        return line[0][1]
    for (low, low_error), (high, high_error) in zip(line, line[1:]):
        if volts <= high:
            return low_error + (high_error - low_error) * (volts - low) / (high - low)
    return line[-1][1]
