"""segment7: block runs, the model's calibration, and the four segment-7 inputs converted on transistors with it."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hawsegsar.blockruns import PERIOD, BlockRunError, read_figures, run_deck, setting_from_environment  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.calibration import CalibrationError  # noqa: E402
from hawsegsar.model import bench_image, loads_text, parameter_text, run  # noqa: E402
from hawsegsar.measure import (SEGMENT7_INPUTS, MeasurementError, code_errors, max_abs_error,  # noqa: E402
                               parse_conversions)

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


def input_line(levels):
    """The selfcal deck's input source, with these levels (in code units) in conversion order from select 9."""
    if not 0 < len(levels) <= SELECTS:
        raise MeasurementError(f"{len(levels)} inputs, but the tester's select holds {SELECTS}")
    by_select = [512.0] * SELECTS
    for number, level in enumerate(levels):
        by_select[(FIRST_SELECT + number) % SELECTS] = level
    choice = f"{by_select[-1]:.6f}"
    for select in range(SELECTS - 2, -1, -1):
        choice = f"v(input_code) < {select + 0.5} ? {by_select[select]:.6f} : {choice}"
    return f"bdiff input_diff 0 v = {{lsb}}*(({choice}) - 512)"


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


def main():
    setting = setting_from_environment(minutes=25)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # block runs, and the sequencer's calibration on the model, which also converts the four inputs
    figures = characterise(setting)
    image = bench_image()
    levels = list(SEGMENT7_INPUTS.values())
    model_run = run(image, setting.folder, "model", parameter_text(figures, PERIOD), PERIOD, seed, levels=levels)
    calibration = model_run.calibration
    predicted = dict(zip(SEGMENT7_INPUTS, model_run.codes))

    # the same codes in the transistor converter
    hex_text = loads_text(calibration)
    (setting.folder / "codes.hex").write_text(hex_text)
    link = setting.folder / "segment7_top.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/segment7_top.vvp")
    if not link.resolve().is_file():
        raise BlockRunError("build/cosim/segment7_top.vvp is missing: run make rtl")
    # The first conversion after reset samples through gates whose bootstraps charge only in the first hold,
    # so a warm-up conversion of the first input goes ahead and is not judged.
    converted = levels[:1] + levels
    inputs = {FIRST_SELECT + 1 + number: level for number, level in enumerate(levels)}
    writes = len(hex_text.split())
    stop = RESET_RELEASE + (writes + 8 + 16 * len(converted) + 4) * PERIOD
    text = run_deck(setting, "segment7_converter", converter_body(stop, edits=((INPUT_LINE, input_line(converted)),)))
    if read_figures(text, ["done_level"])["done_level"] < setting.vdd / 2:
        raise BlockRunError("the tester did not finish its conversions within the run")
    conversions = parse_conversions(text)
    if len(conversions) != len(converted):
        raise MeasurementError(f"{len(conversions)} conversions for {len(converted)} inputs")
    warm_up, conversions = conversions[0], conversions[1:]
    errors = code_errors(conversions, inputs)
    measured = {one["select"]: one for one in conversions}

    # results
    print(f"max_error_lsb = {abs(max_abs_error(errors))}")
    print(f"warm-up conversion of {levels[0]}: coarse {warm_up['coarse']} segment {warm_up['segment']} "
          f"fine {warm_up['fine']} code {warm_up['code']}, not judged")
    for (select, level), model_select in zip(inputs.items(), SEGMENT7_INPUTS):
        found = measured[select]
        print(f"input {level}: model code {predicted[model_select]}, "
              f"transistors coarse {found['coarse']} segment {found['segment']} fine {found['fine']} code {found['code']}")
    curve, clock = figures.curve, figures.first
    slope_index = len(curve.u) // 2
    gain0 = (curve.a[slope_index + 1] - curve.a[slope_index - 1]) / (curve.u[slope_index + 1] - curve.u[slope_index - 1])
    print(f"gain0 = {gain0:.5f}")
    print(f"k = {clock.sampler.k:.5f}")
    print(f"alpha = {clock.fine.alpha:.5f}")
    print(f"lsb_mv = {clock.fine.steps['bit0'] * 1e3:.5f}")
    print(f"comparator_offset_coarse_mv = {figures.comparator_offset_coarse * 1e3:.4f}")
    print(f"comparator_offset_fine_mv = {figures.comparator_offset_fine * 1e3:.4f}")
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
