"""Settling equation, decision instants and the readings of the decks at either clock rate."""

import math

import pytest

from hawsegsar.blockruns import BlockRunError
from hawsegsar.settling import (DECKS, FINE_CLOCKS, FINE_FIRST_CLOCK, STEP_NAMES, StepReadings, deck_body,
                                decision_instant, effective_time_constant, fine_array_from_log, fine_sample_instant,
                                settled_output, settling_from_steps, steps_from_log, time_constant, unsettled)

CLOCK_32MHZ = 31.25e-9
CLOCK_48MHZ = 1 / 48e6


def exponential_step(period, before, settled, tau, output_swing=None):
    """Readings of a step that settles as exp(-t / tau)."""
    swing = before - settled
    return StepReadings(before, settled + swing * math.exp(-period / 2 / tau), settled + swing * math.exp(-period / tau),
                        settled, swing if output_swing is None else output_swing)


def transfer_steps(period, tau_small, tau_large, large_swing=0.76):
    small = exponential_step(period, 0.0, 0.041, tau_small)
    negative = exponential_step(period, large_swing - 0.012, -0.012, tau_large)
    positive = exponential_step(period, -large_swing + 0.012, 0.012, tau_large)
    return small, (negative, positive)


# clock instants

def test_decision_instant_is_half_a_period():
    assert decision_instant(CLOCK_32MHZ) == pytest.approx(15.625e-9)
    assert decision_instant(CLOCK_48MHZ) == pytest.approx(10.4167e-9, abs=1e-13)
    assert fine_sample_instant(CLOCK_32MHZ) == pytest.approx(31.25e-9)
    assert fine_sample_instant(CLOCK_48MHZ) == pytest.approx(20.8333e-9, abs=1e-13)


def test_instant_of_no_clock_fails():
    for period in (0.0, -31.25e-9, float("nan")):
        with pytest.raises(BlockRunError):
            decision_instant(period)
        with pytest.raises(BlockRunError):
            fine_sample_instant(period)


# equation

def test_pure_exponential_gives_tau_back():
    for period in (CLOCK_32MHZ, CLOCK_48MHZ):
        small, large = transfer_steps(period, 4e-9, 4e-9)
        settling = settling_from_steps(period, small, large)
        assert settling.tau == pytest.approx(4e-9, rel=1e-9)
        assert settling.tau_saturated == pytest.approx(4e-9, rel=1e-9)
        assert settling.tau_fine_sample == pytest.approx(4e-9, rel=1e-9)
        assert settling.saturated_swing == pytest.approx(0.76)


def test_saturated_step_gives_its_own_time_constant_back():
    small, large = transfer_steps(CLOCK_48MHZ, 3.6e-9, 3.7e-9)
    settling = settling_from_steps(CLOCK_48MHZ, small, large)
    assert settling.tau_saturated == pytest.approx(3.7e-9, rel=1e-9)
    assert settling.tau == pytest.approx(3.6e-9, rel=2e-3)
    arguments = (settling.tau, settling.tau_saturated, settling.saturated_swing)

    # both runs come back at the decision instant
    for step in (small, *large):
        target = step.settled
        model = settled_output(target, step.before, decision_instant(CLOCK_48MHZ), *arguments)
        assert model == pytest.approx(step.decision, abs=1e-9)


def test_swapped_sign_gives_the_same_magnitude():
    arguments = (2.9e-9, 3.7e-9, 0.76)
    assert unsettled(10e-9, 0.3, *arguments) == unsettled(10e-9, -0.3, *arguments)
    rising = settled_output(0.012, -0.75, 10e-9, *arguments)
    falling = settled_output(-0.012, 0.75, 10e-9, *arguments)
    assert rising == pytest.approx(-falling, abs=1e-15)
    assert rising - 0.012 == pytest.approx(-0.762 * math.exp(-10e-9 / 3.7e-9), rel=1e-12)


def test_time_constant_moves_linearly_up_to_the_saturated_swing():
    assert effective_time_constant(0.0, 3e-9, 4e-9, 0.8) == pytest.approx(3e-9)
    assert effective_time_constant(0.4, 3e-9, 4e-9, 0.8) == pytest.approx(3.5e-9)
    assert effective_time_constant(-0.2, 3e-9, 4e-9, 0.8) == pytest.approx(3.25e-9)
    assert effective_time_constant(1.5, 3e-9, 4e-9, 0.8) == pytest.approx(4e-9)


def test_large_steps_in_either_order_give_their_mean():
    small = exponential_step(CLOCK_48MHZ, 0.0, 0.041, 2.9e-9)
    slow = exponential_step(CLOCK_48MHZ, 0.75, -0.012, 3.0e-9)
    fast = exponential_step(CLOCK_48MHZ, -0.75, 0.012, 2.8e-9)
    one = settling_from_steps(CLOCK_48MHZ, small, (slow, fast))
    other = settling_from_steps(CLOCK_48MHZ, small, (fast, slow))
    assert one.tau_saturated == other.tau_saturated
    assert 2.8e-9 < one.tau_saturated < 3.0e-9
    mean = (math.exp(-decision_instant(CLOCK_48MHZ) / 3.0e-9) + math.exp(-decision_instant(CLOCK_48MHZ) / 2.8e-9)) / 2
    assert math.exp(-decision_instant(CLOCK_48MHZ) / one.tau_saturated) == pytest.approx(mean, rel=1e-12)


def test_time_constant_known_answer():
    assert time_constant(10e-9, math.exp(-4)) == pytest.approx(2.5e-9)
    for fraction in (0.0, 1.0, -0.01, 1.5, float("nan")):
        with pytest.raises(BlockRunError):
            time_constant(10e-9, fraction)


def test_step_that_does_not_settle_fails():
    small, large = transfer_steps(CLOCK_48MHZ, 2.9e-9, 2.9e-9)
    stuck = StepReadings(large[0].before, large[0].before, large[0].before, large[0].settled, large[0].output_swing)
    overshoot = StepReadings(0.0, 0.045, 0.041, 0.041, -0.041)
    with pytest.raises(BlockRunError):
        settling_from_steps(CLOCK_48MHZ, small, (stuck, large[1]))
    with pytest.raises(BlockRunError):
        settling_from_steps(CLOCK_48MHZ, overshoot, large)


def test_settled_within_a_microvolt_counts_as_a_microvolt():
    step = StepReadings(0.0, 0.0425 + 3e-8, 0.0425, 0.0425, -0.0496)
    assert step.remaining(step.decision) == pytest.approx(1e-6 / 0.0425)
    assert step.remaining(0.0425 - 3e-8) == pytest.approx(1e-6 / 0.0425)


def test_steps_that_cannot_be_told_apart_fail():
    small, large = transfer_steps(CLOCK_48MHZ, 2.9e-9, 2.9e-9)
    with pytest.raises(BlockRunError):
        settling_from_steps(CLOCK_48MHZ, small, (large[0], large[0]))
    with pytest.raises(BlockRunError):
        settling_from_steps(CLOCK_48MHZ, small, large[:1])
    _, modest = transfer_steps(CLOCK_48MHZ, 2.9e-9, 2.9e-9, large_swing=0.1)
    with pytest.raises(BlockRunError):
        settling_from_steps(CLOCK_48MHZ, small, modest)


def test_released_run_has_no_fine_sample_figure():
    small, large = transfer_steps(CLOCK_32MHZ, 1.5e-9, 1.3e-9)
    assert settling_from_steps(CLOCK_32MHZ, small, large, released=True).tau_fine_sample is None


# logs

def amp_log(skip=None, garble=None):
    lines = []
    values = {"before": 0.75, "decision": 0.02, "clock": -0.011, "settled": -0.012, "output_before": 0.75,
              "output_settled": -0.012}
    for step in STEP_NAMES:
        for reading, value in values.items():
            name = f"{step}_{reading}"
            if name == skip:
                continue
            lines.append(f"{name:20s}= {'nan' if name == garble else f'{value:e}'}")
    return "\n".join(lines)


def test_amp_log_reads_back():
    steps = steps_from_log(amp_log())
    assert steps["near_positive"].output_swing == pytest.approx(0.762)
    assert steps["small"].remaining(steps["small"].decision) == pytest.approx(0.032 / 0.762)


def test_missing_or_garbled_amp_reading_fails():
    with pytest.raises(BlockRunError):
        steps_from_log(amp_log(skip="near_negative_decision"))
    with pytest.raises(BlockRunError):
        steps_from_log(amp_log(garble="small_settled"))


def fine_log(skip=None, garble=None, common=None):
    figures = {"top_before": 0.0, "top_after": 0.085, "input_before": 0.0, "input_after": 0.1, "input_sampled": 0.0,
               "coarse_common": 0.702}
    figures.update({f"top_{clock}": -0.0035 for clock in range(FINE_FIRST_CLOCK, FINE_CLOCKS)})
    figures["top_9"] = 0.1665
    figures.update({f"common_{clock}": 0.79 for clock in range(FINE_FIRST_CLOCK, FINE_CLOCKS)})
    figures.update(common or {})
    return "\n".join(f"{name} = {'nan' if name == garble else f'{value:e}'}" for name, value in figures.items()
                     if name != skip)


def test_fine_log_reads_back():
    array, common, coarse_common = fine_array_from_log(fine_log(common={"common_9": 0.781, "common_40": 0.797}))
    assert array.alpha == pytest.approx(0.85)
    # seg2 is set in the baseline, so clearing it raises the top plates by alpha times its step
    assert array.steps["seg2"] == pytest.approx(0.17 / 0.85)
    assert common == pytest.approx((0.781, 0.797))
    assert coarse_common == 0.702


def test_fine_common_mode_spans_every_decision_in_either_order():
    last = FINE_CLOCKS - 1
    early_high = fine_log(common={f"common_{FINE_FIRST_CLOCK}": 0.82, f"common_{last}": 0.76})
    early_low = fine_log(common={f"common_{FINE_FIRST_CLOCK}": 0.76, f"common_{last}": 0.82})
    assert fine_array_from_log(early_high)[1] == pytest.approx((0.76, 0.82))
    assert fine_array_from_log(early_low)[1] == pytest.approx((0.76, 0.82))


def test_missing_fine_reading_fails():
    with pytest.raises(BlockRunError):
        fine_array_from_log(fine_log(skip=f"top_{FINE_CLOCKS - 1}"))
    with pytest.raises(BlockRunError):
        fine_array_from_log(fine_log(skip="coarse_common"))
    with pytest.raises(BlockRunError):
        fine_array_from_log(fine_log(skip=f"common_{FINE_FIRST_CLOCK}"))
    with pytest.raises(BlockRunError):
        fine_array_from_log(fine_log(garble=f"common_{FINE_CLOCKS - 1}"))


# decks

def test_decks_take_either_clock():
    for name, parameters in (("fine_steps.sp", {"period": "20.8333333n", "amp_cm": "0.82425"}),
                             ("amp_settling.sp", {"period": "20.8333333n", "released": "1"})):
        text = (DECKS / name).read_text()
        assert text.split("\n", 1)[0].startswith(name.removesuffix(".sp") + ":")
        body = deck_body(DECKS / name, parameters)
        assert ".param period=20.8333333n" in body
        assert "31.25n" not in body
        assert "period/2" in body


def test_fine_steps_loads_the_top_plates_with_the_clocked_comparator():
    body = deck_body(DECKS / "fine_steps.sp", {"period": "31.25n"})
    assert "ccomparator" not in body
    core = [line.split() for line in body.splitlines() if line.startswith("xcore ")]
    assert len(core) == 1 and core[0][6:9] == ["topp", "topn", "clk"]
    assert " min " not in body and " max " not in body


def test_deck_without_the_parameter_fails(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("plain: a deck\n.param edge=100p\n")
    with pytest.raises(BlockRunError):
        deck_body(deck, {"period": "20n"})
    deck.write_text(".param period=31.25n\n")
    with pytest.raises(BlockRunError):
        deck_body(deck, {"period": "20n"})
    with pytest.raises(BlockRunError):
        deck_body(tmp_path / "missing.sp", {})
