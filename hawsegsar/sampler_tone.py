"""Track-and-hold distortion of the sampler with the core as load, and its sampling error for the model."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from hawsegsar.blockruns import EDGE, K_INPUTS, PERIOD, BlockRunError, pwl, read_figures, run_deck
from hawsegsar.calibration import dac_level
from hawsegsar.measure import MeasurementError
from hawsegsar.spectrum import harmonic_figures

DECK = Path(__file__).resolve().parents[1] / "benches" / "model" / "sampler_tone.sp"
SCHEDULE = "sampler_tone_schedule.inc"

FRAME = 4 * PERIOD
K_CODE = 8
LEAD_IN = 1
K_FRAMES = 2
RECORD = 42
FRAMES = LEAD_IN + K_FRAMES + RECORD
RECORD_START = (LEAD_IN + K_FRAMES) * FRAME

# 5 cycles in 42 frames of 125 ns: 0.952 MHz, with HD2 in bin 10 and HD3 in bin 15 of 21
TONE_CYCLES = 5
TONE_FREQUENCY = TONE_CYCLES / (RECORD * FRAME)
TONE_AMPLITUDE = 0.8 * 10 ** (-1 / 20)
TONE_PHASE = 0.3

# track's source edge begins at the end of clock 2, and its midpoint is the nominal instant
TRACK_FALL = 3 * PERIOD + EDGE / 2
LATEST_FALL = 1e-9


@dataclass(frozen=True)
class SamplerTone:
    """Distortion of the held record and the sampling error fitted to it.

    Harmonics are in dBc (negative), sfdr_dbc is the signal over the largest spur (positive). The error
    held - v(t_s), with v the differential source voltage and t_s the instant where track falls, is
    s0 + s1 v + s2 v^2 + s3 v^3 + (t0 + t1 v + t2 v^2) dv/dt: static in V, 1, 1/V, 1/V^2 and aperture in
    s, s/V, s/V^2. A positive t0 is a late sample, which reads a rising input high."""
    hd2_dbc: float
    hd3_dbc: float
    sfdr_dbc: float
    spur_bin: int
    k: float
    static: tuple
    aperture: tuple
    residual_rms: float


def tone(time):
    """(value, slope) of the differential tone, V and V/s."""
    phase = 2 * math.pi * TONE_FREQUENCY * (time - RECORD_START) + TONE_PHASE
    omega = 2 * math.pi * TONE_FREQUENCY
    return TONE_AMPLITUDE * math.sin(phase), TONE_AMPLITUDE * omega * math.cos(phase)


def nearest_code(level):
    return min(max(round((level - dac_level(0)) / 0.1), 0), 15)


def frame_codes():
    """The coarse code held in each frame: code 8 for the first frame and the k frames, then the nearest level."""
    codes = [K_CODE] * (LEAD_IN + K_FRAMES)
    for index in range(LEAD_IN + K_FRAMES, FRAMES):
        codes.append(nearest_code(tone(index * FRAME + TRACK_FALL)[0]))
    return codes


def schedule_text():
    """The include that the deck reads: tone parameters, the k levels, the tone's gate and the coarse lines."""
    # the static level and the gate step 2 ns into a track
    step_k, step_tone = (LEAD_IN + 1) * FRAME + 2e-9, RECORD_START + 2e-9
    low, high = K_INPUTS
    level = pwl([(0.0, f"{low:.9g}"), (step_k, f"{low:.9g}"), (step_k + EDGE, f"{high:.9g}"),
                 (step_tone, f"{high:.9g}"), (step_tone + EDGE, "0")])
    gate = pwl([(0.0, "0"), (step_tone, "0"), (step_tone + EDGE, "1")])
    lines = [
        "* sampler_tone schedule, written by hawsegsar/sampler_tone.py",
        f".param tone_amplitude={TONE_AMPLITUDE:.12g} tone_frequency={TONE_FREQUENCY:.12g} "
        f"tone_phase={TONE_PHASE:.12g} record_start={RECORD_START:.12g}",
        f".csparam frames={FRAMES}",
        f"vlevel level 0 {level}",
        f"vgate tone_gate 0 {gate}",
    ]

    # codes are low while tracking and set for the hold clock
    codes = frame_codes()
    for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)):
        points = [(0.0, "0")]
        for index, code in enumerate(codes):
            if code & weight:
                hold, end = index * FRAME + 3 * PERIOD, (index + 1) * FRAME
                points += [(hold, "0"), (hold + EDGE, "{vdd}"), (end, "{vdd}"), (end + EDGE, "0")]
        lines.append(f"vcoarse{bit} coarse{bit}_source 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def deck_body():
    """The committed deck without its title line and .end, for run_deck to put the corner's files ahead of."""
    text = DECK.read_text()
    body = text.split("\n", 1)[1]
    if body.count(f".include {SCHEDULE}") != 1 or body.count("\n.end\n") != 1 or not text.rstrip().endswith(".end"):
        raise BlockRunError(f"{DECK.name} no longer includes {SCHEDULE} once and ends with .end")
    return body[:body.rindex("\n.end")]


def sampler_tone(setting, name="sampler_tone"):
    """The tone run at the setting's corner, read into SamplerTone."""
    (setting.folder / SCHEDULE).write_text(schedule_text())
    text = run_deck(setting, name, deck_body(), "sampler")
    return tone_from_readings(*readings_from_log(text))


def readings_from_log(text):
    """(top-plate differences, track edges' distances from their nominal instants) of every frame in a log."""
    names = [f"{kind}_{index}" for index in range(FRAMES) for kind in ("top", "late")]
    figures = read_figures(text, names)
    return [figures[f"top_{index}"] for index in range(FRAMES)], [figures[f"late_{index}"] for index in range(FRAMES)]


def tone_from_readings(tops, lates):
    """SamplerTone from each frame's top-plate difference at the end of its hold clock and its track edge's
    distance from the nominal instant."""
    if len(tops) != FRAMES or len(lates) != FRAMES:
        raise BlockRunError(f"{len(tops)} top-plate and {len(lates)} track readings for {FRAMES} frames")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (*tops, *lates)):
        raise BlockRunError("a top-plate or track reading is not a finite number")
    wide = [index for index, late in enumerate(lates) if abs(late) > LATEST_FALL]
    if wide:
        raise BlockRunError(f"track fell {lates[wide[0]]:.3g} s off its nominal instant in frame {wide[0]}")

    # k from the two frames at code 8, the held samples referred to the input with it
    k = (tops[LEAD_IN] - tops[LEAD_IN + 1]) / (K_INPUTS[1] - K_INPUTS[0])
    if not k > 0:
        raise BlockRunError(f"the sampler gives k = {k}, so the top plates do not follow the input")
    codes = frame_codes()
    instants, inputs, slopes, held = [], [], [], []
    for index in range(LEAD_IN + K_FRAMES, FRAMES):
        instant = index * FRAME + TRACK_FALL + lates[index]
        value, slope = tone(instant)
        instants.append(instant)
        inputs.append(value)
        slopes.append(slope)
        held.append(dac_level(codes[index]) - tops[index] / k)

    try:
        figures = harmonic_figures(held, TONE_CYCLES, (2, 3))
    except MeasurementError as error:
        raise BlockRunError(f"held record: {error}") from None
    errors = [sample - value for sample, value in zip(held, inputs)]
    static, aperture, residual = fit_sampling_error(inputs, slopes, errors)
    return SamplerTone(figures.levels_dbc[2], figures.levels_dbc[3], figures.sfdr_dbc, figures.spur_bin, k, static,
                       aperture, residual)


def fit_sampling_error(inputs, slopes, errors):
    """Least squares of e = s0 + s1 v + s2 v^2 + s3 v^3 + (t0 + t1 v + t2 v^2) dv/dt.

    Returns ((s0, s1, s2, s3), (t0, t1, t2), rms residual in V)."""
    v, slope, e = (numpy.asarray(values, dtype=float) for values in (inputs, slopes, errors))
    if not (v.ndim == slope.ndim == e.ndim == 1 and len(v) == len(slope) == len(e)):
        raise BlockRunError("inputs, slopes and errors must be lists of one length")
    if len(v) < 14 or not all(numpy.all(numpy.isfinite(values)) for values in (v, slope, e)):
        raise BlockRunError(f"{len(v)} samples, or a value that is not finite, can't give the sampling error")
    columns = numpy.column_stack([numpy.ones_like(v), v, v ** 2, v ** 3, slope, v * slope, v ** 2 * slope])

    # columns scaled to unit rms, since a slope in V/s is 10^6 times a level
    scale = numpy.sqrt(numpy.mean(columns ** 2, axis=0))
    if not numpy.all(scale > 0):
        raise BlockRunError("the inputs or slopes are all zero, so the sampling error can't be fitted")
    solution, _, rank, _ = numpy.linalg.lstsq(columns / scale, e, rcond=None)
    if rank < columns.shape[1]:
        raise BlockRunError("the inputs and slopes don't spread enough to separate the terms of the sampling error")
    terms = solution / scale
    residual = float(numpy.sqrt(numpy.mean((e - columns @ terms) ** 2)))
    if not all(math.isfinite(term) for term in terms) or not math.isfinite(residual):
        raise BlockRunError("the fit of the sampling error is not finite")
    return tuple(float(term) for term in terms[:4]), tuple(float(term) for term in terms[4:]), residual
