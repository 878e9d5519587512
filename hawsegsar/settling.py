"""Block runs at either clock rate, read at that clock's decision instant, and the amplifier's settling equation."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from hawsegsar.blockruns import PERIOD, BlockRunError, fine_array_from_tops, read_figures, run_deck
from hawsegsar.calibration import FINE_BITS

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"


def decision_instant(period):
    """Time from a clock's falling edge (where the DACs switch) to its rising edge, where the comparator decides."""
    if not period > 0:
        raise BlockRunError(f"a clock period of {period!r} s")
    return period / 2


def fine_sample_instant(period):
    """Time from the centre switch at the start of clock 7 to the fine sample at its end."""
    if not period > 0:
        raise BlockRunError(f"a clock period of {period!r} s")
    return period


def run_name(stem, period):
    return f"{stem}_{round(1e-6 / period)}mhz"


# decks

_VALUE = r"(\{[^}]*\}|[^\s{}]+)"


def deck_body(path, parameters):
    """A plain deck without its title line, with each named .param given a new value."""
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"no such deck: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "+")):
        raise BlockRunError(f"{path} does not begin with a title line")
    body = "\n".join(lines[1:])
    for name, value in parameters.items():
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){name}={_VALUE}", re.M | re.I)
        found = pattern.findall(body)
        if len(found) != 1:
            raise BlockRunError(f"{path.name} sets .param {name} {len(found)} times, not once")
        body = pattern.sub(lambda match: f"{match[1]}{name}={value}", body)
    return body


# fine array

FINE_FIRST_CLOCK = 8
FINE_CLOCKS = 9 + 2 * len(FINE_BITS) + 1


def fine_steps(setting, output_common_mode, period=PERIOD):
    """(FineArray referred to the amplifier output, (least, most) top-plate common mode at the fine decisions, the
    top plates' common mode at the first coarse decision), every figure read at the decision instant of a clock
    of this period with the comparator clocked."""
    body = deck_body(DECKS / "fine_steps.sp", {"period": f"{period:.9g}", "amp_cm": f"{output_common_mode:.6g}"})
    return fine_array_from_log(run_deck(setting, run_name("fine_steps", period), body, "fine_dac"))


def fine_array_from_log(text):
    clocks = range(FINE_FIRST_CLOCK, FINE_CLOCKS)
    names = ["top_before", "top_after", "input_before", "input_after", "input_sampled", "coarse_common"]
    names += [f"top_{clock}" for clock in clocks] + [f"common_{clock}" for clock in clocks]
    figures = read_figures(text, names)
    array = fine_array_from_tops(figures, [figures[f"top_{clock}"] for clock in clocks])
    common = [figures[f"common_{clock}"] for clock in clocks]
    return array, (min(common), max(common)), figures["coarse_common"]


# residue amplifier settling into the fine array

STEP_NAMES = ("small", "near_negative", "near_positive")
READINGS = ("before", "decision", "clock", "settled", "output_before", "output_settled")
SMALLEST_SWING = 1e-3
RESOLUTION = 1e-6


@dataclass(frozen=True)
class StepReadings:
    """One step of the amplifier input, read on the node the comparator sees (volts): as the step starts, at the
    decision instant, at the end of the clock and settled. output_swing is the same step at the amplifier output."""
    before: float
    decision: float
    clock: float
    settled: float
    output_swing: float

    def remaining(self, reading):
        """Fraction of the step still to go at a reading, positive when the node has not yet arrived.

        An error within RESOLUTION of the settled value, of either sign, counts as RESOLUTION. The released top
        plates at ss_cold settle a small step to 0.03 uV, where the sign is the simulator's."""
        swing = self.before - self.settled
        if not abs(swing) > 0:
            raise BlockRunError(f"a step of {swing!r} V gives no settling")
        error = reading - self.settled
        if abs(error) < RESOLUTION:
            error = math.copysign(RESOLUTION, swing)
        return error / swing


@dataclass(frozen=True)
class Settling:
    """Settling at one clock period, with its figures for the model.

    tau, tau_saturated and saturated_swing give the decision-instant equation (see unsettled()). tau_fine_sample
    is the small step's time constant from its remaining error at the end of the clock, and is None for a run
    with the top plates released, since the fine sample is always taken with them reset."""
    period: float
    released: bool
    small: StepReadings
    large: tuple
    tau: float
    tau_saturated: float
    saturated_swing: float
    tau_fine_sample: object


def time_constant(elapsed, fraction):
    """Time constant of an exponential that leaves this fraction of its step after elapsed seconds."""
    if not elapsed > 0:
        raise BlockRunError(f"an elapsed time of {elapsed!r} s")
    if not math.isfinite(fraction) or not 0 < fraction < 1:
        raise BlockRunError(f"the step leaves {fraction!r} of itself after {elapsed:.3g} s, so it does not settle")
    return elapsed / math.log(1 / fraction)


def effective_time_constant(swing, tau, tau_saturated, saturated_swing):
    """Decision-instant time constant for a step of this many volts at the amplifier output, either sign: tau for
    a vanishing step, tau_saturated from saturated_swing on, linear in between."""
    if not tau > 0 or not tau_saturated > 0 or not saturated_swing > 0:
        raise BlockRunError(f"settling parameters {tau!r}, {tau_saturated!r}, {saturated_swing!r} must be positive")
    share = min(abs(swing) / saturated_swing, 1.0)
    return tau + (tau_saturated - tau) * share


def unsettled(elapsed, swing, tau, tau_saturated, saturated_swing):
    """Fraction of an output step of this size still to go after elapsed seconds."""
    if not elapsed >= 0:
        raise BlockRunError(f"an elapsed time of {elapsed!r} s")
    return math.exp(-elapsed / effective_time_constant(swing, tau, tau_saturated, saturated_swing))


def settled_output(target, start, elapsed, tau, tau_saturated, saturated_swing):
    """Amplifier output after elapsed seconds on its way from start to target (A(u)), in volts."""
    swing = start - target
    return target + unsettled(elapsed, swing, tau, tau_saturated, saturated_swing) * swing


def settling_from_steps(period, small, large, released=False):
    """The equation's parameters from a small step and two large steps of opposite sign.

    The large steps' mean remaining fraction at the decision instant gives tau_saturated at their mean output
    swing. tau is then set so that the line through both also passes through the small step, so the equation
    gives back both runs at the decision instant."""
    elapsed = decision_instant(period)
    if len(large) != 2:
        raise BlockRunError(f"{len(large)} large steps, not one of each sign")
    if abs(small.output_swing) < SMALLEST_SWING:
        raise BlockRunError(f"the small step swings {small.output_swing * 1e3:.3g} mV at the output")
    if large[0].output_swing * large[1].output_swing >= 0:
        raise BlockRunError("the two large steps do not have opposite signs")
    swings = [abs(step.output_swing) for step in large]
    if min(swings) < 4 * abs(small.output_swing):
        raise BlockRunError(f"the large steps ({min(swings) * 1e3:.1f} mV) are not much larger than the small one "
                            f"({abs(small.output_swing) * 1e3:.1f} mV)")

    small_tau = time_constant(elapsed, small.remaining(small.decision))
    fractions = [step.remaining(step.decision) for step in large]
    for fraction in fractions:
        time_constant(elapsed, fraction)
    tau_saturated = time_constant(elapsed, sum(fractions) / 2)
    saturated_swing = sum(swings) / 2
    share = abs(small.output_swing) / saturated_swing
    tau = (small_tau - tau_saturated * share) / (1 - share)
    if not tau > 0:
        raise BlockRunError(f"the small and large steps give a time constant of {tau!r} s for a vanishing step")

    fine = None if released else time_constant(fine_sample_instant(period), small.remaining(small.clock))
    return Settling(period, released, small, tuple(large), tau, tau_saturated, saturated_swing, fine)


def amp_settling(setting, period=PERIOD, released=False):
    """Settling of the amplifier loaded by fine_dac, at the decision instant and the end of a clock of this period.

    The array's top plates are reset as in the transfer clock, or with released=True they float as in the coarse
    decisions and the comparator's inputs are read instead of the amplifier output."""
    name = run_name("amp_settling_released" if released else "amp_settling", period)
    body = deck_body(DECKS / "amp_settling.sp", {"period": f"{period:.9g}", "released": "1" if released else "0"})
    steps = steps_from_log(run_deck(setting, name, body, "core"))
    return settling_from_steps(period, steps["small"], (steps["near_negative"], steps["near_positive"]), released)


def steps_from_log(text):
    """{step name: StepReadings} from an amp_settling log."""
    figures = read_figures(text, [f"{step}_{reading}" for step in STEP_NAMES for reading in READINGS])
    steps = {}
    for step in STEP_NAMES:
        values = {reading: figures[f"{step}_{reading}"] for reading in READINGS}
        steps[step] = StepReadings(values["before"], values["decision"], values["clock"], values["settled"],
                                   values["output_before"] - values["output_settled"])
    return steps
