"""segment7: block runs, the model's calibration, and the four segment-7 inputs converted on transistors with it;
in the same converter run, the inputs of the check of the model's sampler, whose coarse top plates at the fine
sample are held against the model's sampler."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hawsegsar.blockruns import PERIOD, BlockRunError, read_figures, run_deck, setting_from_environment  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.calibration import CalibrationError  # noqa: E402
from hawsegsar.model import bench_image, loads_text, parameter_text, run, volts_to_level  # noqa: E402
from hawsegsar.measure import (LSB_VOLTS, SEGMENT7_INPUTS, MeasurementError, code_errors,  # noqa: E402
                               max_abs_error, parse_conversions)
from hawsegsar.sampler_check import READ_AHEAD, RECORD, checked_inputs, figures, model_errors, residue_errors, \
    write_record  # noqa: E402

COARSE = 5
RESET_RELEASE = 40e-9

# The converter is the selfcal bench's own deck, with this bench's sequencer build and its own ending.
TEMPLATE = ROOT / "benches" / "selfcal.sp"
TEMPLATE_EDITS = (
    (".include ../spice/hawsegsar.spice", f'.include "{ROOT}/spice/hawsegsar.spice"'),
    ('sim_args=["$ROOT/build/cosim/selfcal_top.vvp"]', 'sim_args=["./segment7_top.vvp"]'),
)
# the template's input source, which other benches replace
INPUT_LINE = ("bdiff input_diff 0 v = {lsb}*((v(input_code) < 8.5 ? 512 + 8*v(input_code) : v(input_code) < 9.5 ? "
              "376.35 : v(input_code) < 10.5 ? 377.2 : v(input_code) < 11.5 ? 382.8 : 383.65) - 512)")
# The tester selects its inputs from 9 onwards and wraps past 15
FIRST_SELECT = 9
SELECTS = 16
# The tester's conversions, as built into segment7_top.vvp (Makefile)
CONVERSIONS = 20
# The first conversion takes its sample on the falling clock edge this many clocks after the file's words (the
# trims and the end mark; 812.6 ns for 17 words), and each conversion is 16 clocks; the run's own track edges
# are held to both.
FIRST_SAMPLE_CLOCKS = 9
FRAME_CLOCKS = 16
SAMPLED_TOLERANCE_LSB = 1e-3


def _choice(levels):
    by_select = [512.0] * SELECTS
    for number, level in enumerate(levels):
        by_select[(FIRST_SELECT + number) % SELECTS] = level
    choice = f"{by_select[-1]:.6f}"
    for select in range(SELECTS - 2, -1, -1):
        choice = f"v(input_code) < {select + 0.5} ? {by_select[select]:.6f} : {choice}"
    return choice


def input_line(levels, wrap_time=None):
    """The selfcal deck's input source, with these levels (in code units) in conversion order from select 9.
    Past 16 conversions the select repeats, so the levels from the 17th on take over at wrap_time (seconds)."""
    if not levels or len(levels) > 2 * SELECTS or (len(levels) > SELECTS and wrap_time is None):
        raise MeasurementError(f"{len(levels)} inputs, but the tester's select holds {SELECTS}"
                               + ("" if wrap_time is None else " twice"))
    choice = _choice(levels[:SELECTS])
    if len(levels) > SELECTS:
        choice = f"time < {wrap_time:.6g} ? ({choice}) : ({_choice(levels[SELECTS:])})"
    return f"bdiff input_diff 0 v = {{lsb}}*(({choice}) - 512)"


def sample_times(words, count):
    """When the tester's conversions take their samples: the end of each frame's track."""
    first = (words + FIRST_SAMPLE_CLOCKS) * PERIOD
    return [first + number * FRAME_CLOCKS * PERIOD for number in range(count)]


ENDING = """.save v(a_done){saves}
.tran 1n {stop:.6g}
.control
run
meas tran done_level find v(a_done) at={stop_read:.6g}
{measures}
.endc
"""


def converter_body(stop, image="segment7_top.vvp", edits=(), saves="", measures=""):
    """The selfcal deck without its title, calibration ending and .end, run to stop with the tester's done read."""
    text = TEMPLATE.read_text()
    own = ((TEMPLATE_EDITS[0]), (TEMPLATE_EDITS[1][0], f'sim_args=["./{image}"]'))
    for old, new in (*own, *edits):
        if text.count(old) != 1:
            raise BlockRunError(f"{TEMPLATE.name} no longer holds {old!r} exactly once")
        text = text.replace(old, new)
    body = text.split("\n", 1)[1]
    if body.count("\n.save ") != 1 or f"reset_source 0 pwl(0 0 {RESET_RELEASE * 1e9:g}n" not in body:
        raise BlockRunError(f"{TEMPLATE.name} no longer has the ending or the reset that this bench expects")
    body = body[:body.index("\n.save ") + 1]
    return body + ENDING.format(stop=stop, stop_read=stop - 1e-9, saves=saves, measures=measures)


def held_to_their_times(readings, converted, times):
    """Each conversion sampled its own level at its expected time, within a clock of it: the source's switch
    between the two halves of the selects falls where no sample is taken."""
    for number, (level, expected) in enumerate(zip(converted, times)):
        fell = readings[f"track_fall_{number}"]
        if abs(fell - expected) > PERIOD:
            raise MeasurementError(f"conversion {number} sampled at {fell * 1e9:.2f} ns, not near "
                                   f"{expected * 1e9:.2f} ns")
        sampled = readings[f"sampled_{number}"] / LSB_VOLTS + 512
        if abs(sampled - level) > SAMPLED_TOLERANCE_LSB:
            raise MeasurementError(f"conversion {number} sampled {sampled:.4f}, not its level {level:.4f}")
        if number and not readings[f"follow_{number - 1}"] < fell:
            raise MeasurementError(f"the fine sample of conversion {number - 1} is not before conversion {number}")


def main():
    setting = setting_from_environment(minutes=40)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # block runs, and the sequencer's calibration on the model, which also converts the four inputs
    figures_of_runs = characterise(setting)
    image = bench_image()
    levels = list(SEGMENT7_INPUTS.values())
    model_run = run(image, setting.folder, "model", parameter_text(figures_of_runs, PERIOD), PERIOD, seed,
                    levels=levels)
    calibration = model_run.calibration
    predicted = dict(zip(SEGMENT7_INPUTS, model_run.codes))

    # the model's sampler and the inputs that check it, at and between its block run's points
    sampler = figures_of_runs.first.sampler
    checked = checked_inputs(sampler)
    check_volts = [volts for _, volts, _ in checked]

    # The same codes in the transistor converter. The first conversion after reset samples through gates whose
    # bootstraps charge only in the first hold, so a warm-up conversion of the first input goes ahead and is not
    # judged; the four segment-7 inputs follow, then the sampler check's.
    hex_text = loads_text(calibration)
    (setting.folder / "codes.hex").write_text(hex_text)
    link = setting.folder / "segment7_top.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/segment7_top.vvp")
    if not link.resolve().is_file():
        raise BlockRunError("build/cosim/segment7_top.vvp is missing: run make rtl")
    converted = levels[:1] + levels + [volts_to_level(volts) for volts in check_volts]
    if len(converted) != CONVERSIONS:
        raise MeasurementError(f"{len(converted)} conversions, but the tester is built for {CONVERSIONS}")
    words = len(hex_text.split())
    times = sample_times(words, len(converted))
    wrap_time = times[SELECTS - 1] + FRAME_CLOCKS // 2 * PERIOD
    stop = RESET_RELEASE + (words + 8 + FRAME_CLOCKS * len(converted) + 4) * PERIOD

    half = setting.vdd / 2
    measures = ["let top_difference = v(xadc.coarse_topp) - v(xadc.coarse_topn)"]
    for number in range(len(converted)):
        measures += [f"meas tran track_fall_{number} when v(a_track)={half:.4g} fall={number + 1}",
                     f"meas tran sampled_{number} find v(input_diff) at=track_fall_{number}",
                     f"meas tran follow_{number} when v(a_follow)={half:.4g} fall={number + 1}"]
    first_check = 1 + len(levels)
    for number in range(first_check, len(converted)):
        measures += [f"let read_time = follow_{number} - {READ_AHEAD:g}",
                     f"meas tran top_{number} find top_difference at=$&read_time",
                     f"meas tran top_follow_{number} find top_difference at=follow_{number}"]
    body = converter_body(stop, edits=((INPUT_LINE, input_line(converted, wrap_time)),),
                          saves=" v(xadc.coarse_topp) v(xadc.coarse_topn) v(a_follow) v(a_track) v(input_diff)",
                          measures="\n".join(measures))
    text = run_deck(setting, "segment7_converter", body)
    names = [f"{kind}_{number}" for number in range(len(converted)) for kind in ("track_fall", "sampled", "follow")]
    names += [f"{kind}_{number}" for number in range(first_check, len(converted)) for kind in ("top", "top_follow")]
    readings = read_figures(text, ["done_level"] + names)
    if readings["done_level"] < half:
        raise BlockRunError("the tester did not finish its conversions within the run")
    held_to_their_times(readings, converted, times)
    conversions = parse_conversions(text)
    if len(conversions) != len(converted):
        raise MeasurementError(f"{len(conversions)} conversions for {len(converted)} inputs")
    warm_up = conversions[0]

    # segment 7 with the model's codes
    inputs = {FIRST_SELECT + 1 + number: level for number, level in enumerate(levels)}
    errors = code_errors(conversions[1:first_check], inputs)
    measured = {one["select"]: one for one in conversions[1:first_check]}
    print(f"max_error_lsb = {abs(max_abs_error(errors))}")

    # the sampler check
    checks = conversions[first_check:]
    tops = [readings[f"top_{number}"] for number in range(first_check, len(converted))]
    write_record(setting.folder / RECORD, setting.corner, sampler, checks, checked, tops,
                 [readings[f"top_follow_{number}"] for number in range(first_check, len(converted))])
    found = figures(sampler, checks, check_volts, tops, [at for _, _, at in checked])
    for name, value in found.items():
        print(f"sampler_{name} = {value:.4f}")

    # results
    print(f"warm-up conversion of {levels[0]}: coarse {warm_up['coarse']} segment {warm_up['segment']} "
          f"fine {warm_up['fine']} code {warm_up['code']}, not judged")
    for (select, level), model_select in zip(inputs.items(), SEGMENT7_INPUTS):
        one = measured[select]
        print(f"input {level}: model code {predicted[model_select]}, "
              f"transistors coarse {one['coarse']} segment {one['segment']} fine {one['fine']} code {one['code']}")
    residues = residue_errors(sampler, checks, check_volts, tops)
    added = model_errors(sampler, checks, check_volts)
    for (code, volts, at), one, (_, _, error), sampling in zip(checked, checks, residues, added):
        place = "at a block-run point" if at else "off the points"
        print(f"sampler check {volts * 1e3:+8.2f} mV ({place}): coarse {one['coarse']} (block run {code}), "
              f"model's e {sampling:+.4f} LSB, top plates against the model {error:+.4f} LSB")
    curve, clock = figures_of_runs.curve, figures_of_runs.first
    slope_index = len(curve.u) // 2
    gain0 = (curve.a[slope_index + 1] - curve.a[slope_index - 1]) / (curve.u[slope_index + 1] - curve.u[slope_index - 1])
    print(f"gain0 = {gain0:.5f}")
    print(f"k = {clock.sampler.k:.5f}")
    print(f"alpha = {clock.fine.alpha:.5f}")
    print(f"lsb_mv = {clock.fine.steps['bit0'] * 1e3:.5f}")
    print(f"comparator_offset_coarse_mv = {figures_of_runs.comparator_offset_coarse * 1e3:.4f}")
    print(f"comparator_offset_fine_mv = {figures_of_runs.comparator_offset_fine * 1e3:.4f}")
    print(f"fine_f0_mv = {clock.fine.f0 * 1e3:.3f}")
    print(f"fine_cm_min_v = {clock.fine_common_mode[0]:.4f}")
    print(f"fine_cm_max_v = {clock.fine_common_mode[1]:.4f}")
    for code, points in sorted(clock.sampler.points.items()):
        print(f"coarse code {code} sampling error " + ", ".join(f"{error * 1e3:+.3f} mV at {volts * 1e3:+.1f} mV"
                                                               for volts, error in points))
    print("offset codes by segment: " + " ".join(str(offset) for offset in calibration.offsets))
    print("slope codes by segment: " + " ".join(str(slope) for slope in calibration.slopes))
    print(f"calibration at a rail: {'yes' if calibration.rail else 'no'}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, CalibrationError, MeasurementError, OSError) as error:
        print(f"segment7 failed: {error}", file=sys.stderr)
        sys.exit(1)
