"""sampler_check: the whole converter on transistors converts inputs of the sampler's block run, and its coarse
top plates at the fine sample are held against the model's sampler."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawsegsar.blockruns import PERIOD, BlockRunError, read_figures, run_deck, setting_from_environment  # noqa: E402
from hawsegsar.calibration import dac_level  # noqa: E402
from hawsegsar.measure import LSB_VOLTS, MeasurementError, parse_conversions  # noqa: E402
from hawsegsar.model import volts_to_level  # noqa: E402
from hawsegsar.sampler_conversion import error_at, sampler_conversion  # noqa: E402
from segment7 import INPUT_LINE, RESET_RELEASE, converter_body  # noqa: E402

# Both inputs of the two end codes, whose trials swing the top plates furthest, and of code 8, where the MSB
# step is taken. The tester selects them as inputs 9 to 14.
CODES = (0, 8, 15)
FIRST_SELECT = 9
IMAGE = "sampler_check_top.vvp"


def input_line(levels):
    """The selfcal deck's input source, with these levels (in code units) on selects 9 onwards."""
    choice = f"{levels[-1]:.6f}"
    for offset in range(len(levels) - 2, -1, -1):
        choice = f"v(input_code) < {FIRST_SELECT + offset + 0.5} ? {levels[offset]:.6f} : {choice}"
    return f"bdiff input_diff 0 v = {{lsb}}*(({choice}) - 512)"


def residue_errors(sampler, conversions, inputs, tops):
    """(code, input, error in LSB) of each conversion: the top plates at the fine sample against the model's
    k (dac + 0.05 - v + e(c, v)), taken at the code that the transistors resolved."""
    if len(conversions) != len(inputs) or len(tops) != len(inputs):
        raise MeasurementError(f"{len(conversions)} conversions and {len(tops)} readings for {len(inputs)} inputs")
    errors = []
    for one, volts, top in zip(conversions, inputs, tops):
        code = one["coarse"]
        predicted = sampler.k * (dac_level(code) - volts + error_at(sampler.points, code, volts))
        errors.append((code, volts, (top - predicted) / sampler.k / LSB_VOLTS))
    return errors


def main():
    setting = setting_from_environment(minutes=25)
    sampler = sampler_conversion(setting, PERIOD)
    inputs = [volts for code in CODES for volts, _ in sampler.points[code]]

    # converter with no calibration: the coarse top plates at the fine sample do not depend on the trims
    link = setting.folder / IMAGE
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / IMAGE)
    if not link.resolve().is_file():
        raise BlockRunError(f"build/cosim/{IMAGE} is missing: run make rtl")
    stop = RESET_RELEASE + (2 + 8 + 16 * len(inputs) + 4) * PERIOD
    measures = ["let top_difference = v(xadc.coarse_topp) - v(xadc.coarse_topn)"]
    measures += [f"meas tran top_{number} find top_difference when v(a_follow)={setting.vdd / 2:.4g} fall={number + 1}"
                 for number in range(len(inputs))]
    body = converter_body(stop, IMAGE, ((INPUT_LINE, input_line([volts_to_level(volts) for volts in inputs])),),
                          " v(xadc.coarse_topp) v(xadc.coarse_topn) v(a_follow)", "\n".join(measures))
    text = run_deck(setting, "sampler_check_converter", body)
    figures = read_figures(text, ["done_level"] + [f"top_{number}" for number in range(len(inputs))])
    if figures["done_level"] < setting.vdd / 2:
        raise BlockRunError("the tester did not finish its conversions within the run")
    conversions = parse_conversions(text)
    errors = residue_errors(sampler, conversions, inputs, [figures[f"top_{number}"] for number in range(len(inputs))])

    # the conversion-time error that the model leaves, largest magnitude
    worst = max(errors, key=lambda error: abs(error[2]))
    print(f"error_max_lsb = {abs(worst[2]):.4f}")
    print(f"k = {sampler.k:.5f}")
    for (code, volts, error), one in zip(errors, conversions):
        expected = round((volts - dac_level(0)) / 0.1)
        print(f"input {volts * 1e3:+8.2f} mV: coarse {one['coarse']} (block run {expected}), "
              f"top plates against the model {error:+.4f} LSB")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"sampler_check failed: {error}", file=sys.stderr)
        sys.exit(1)
