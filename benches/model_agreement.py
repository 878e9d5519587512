"""model_agreement: the full calibration and 16 DC inputs on transistors, and the same inputs on the model after its
own calibration at the corner."""

import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawsegsar.blockruns import BlockRunError, run_deck, setting_from_environment  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.measure import MeasurementError, code_errors, ideal_code, parse_conversions  # noqa: E402
from hawsegsar.model import CLOCK_2MSPS, bench_image, parameter_text, run  # noqa: E402
from long_sweep import CALIBRATION_DONE, FIRST_INPUT, calibration_codes, deck_body, fine_common_mode  # noqa: E402

INPUTS = ROOT / "tests" / "cases" / "agreement_inputs.json"
CONVERSIONS = 16
STOP = 19e-6
IMAGE = "model_agreement_top.vvp"
FAULT_LSB = 1


def input_levels(path=INPUTS):
    """Input levels in code units by the tester's select."""
    levels = json.loads(Path(path).read_text())["levels"]
    if len(levels) != CONVERSIONS:
        raise MeasurementError(f"{path} lists {len(levels)} inputs, not {CONVERSIONS}")
    return {FIRST_INPUT + index: float(level) for index, level in enumerate(levels)}


def agreement(log, levels, model_codes):
    """Rows (level, ideal code, transistor code, model code) in select order, and the figures of the comparison.

    Every input must have been converted once on transistors, and every record must parse."""
    conversions = parse_conversions(log)

    # a missing or unknown input raises here, and one converted twice below
    code_errors(conversions, levels)
    if len(conversions) != len(levels):
        raise MeasurementError(f"{len(conversions)} conversions on transistors for {len(levels)} inputs")
    if len(model_codes) != len(levels):
        raise MeasurementError(f"{len(model_codes)} model codes for {len(levels)} inputs")
    codes = {one["select"]: one["code"] for one in conversions}
    rows = [(levels[select], ideal_code(levels[select]), codes[select], model)
            for select, model in zip(sorted(levels), model_codes)]
    differences = [abs(transistor - model) for _, _, transistor, model in rows]
    figures = {
        "max_model_difference_lsb": max(differences),
        "max_transistor_error_lsb": max(abs(transistor - ideal) for _, ideal, transistor, _ in rows),
        "max_model_error_lsb": max(abs(model - ideal) for _, ideal, _, model in rows),
        "model_faults": sum(difference > FAULT_LSB for difference in differences),
    }
    return rows, figures


def table_lines(rows):
    lines = [f"{'input':>8} {'ideal':>6} {'transistors':>12} {'model':>6} {'difference':>11}"]
    lines += [f"{level:8.1f} {ideal:6d} {transistor:12d} {model:6d} {transistor - model:+11d}"
              for level, ideal, transistor, model in rows]
    return lines


def model_conversions(setting, levels):
    """The model's own calibration at the corner, then the inputs, with its noise off as the transistor run has
    none."""
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    figures = characterise(setting)
    parameters = parameter_text(figures, CLOCK_2MSPS)
    return run(bench_image(), setting.folder, "agreement", parameters, CLOCK_2MSPS, seed, noise=False,
               calibrate=True, levels=levels)


def main():
    setting = setting_from_environment(minutes=120)
    levels = input_levels()
    started = time.time()

    # transistors: the full calibration, then the inputs
    link = setting.folder / IMAGE
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "cosim" / IMAGE)
    if not link.resolve().is_file():
        raise BlockRunError(f"build/cosim/{IMAGE} is missing: run make model-agreement")
    log = run_deck(setting, "model_agreement", deck_body("model_agreement", levels, STOP, IMAGE))
    transistor_minutes = (time.time() - started) / 60
    for line in calibration_codes(log):
        print(f"transistors: {line}")
    if CALIBRATION_DONE not in log:
        raise MeasurementError("the calibration on transistors never finished")

    # the model's own calibration at the corner, then the same inputs
    model = model_conversions(setting, [levels[select] for select in sorted(levels)])
    for segment, (offset, slope) in enumerate(zip(model.calibration.offsets, model.calibration.slopes)):
        print(f"model: segment {segment} offset {offset - 256} slope {slope}")

    rows, figures = agreement(log, levels, model.codes)
    for line in table_lines(rows):
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"rail_flag = {max(one['rail'] for one in parse_conversions(log))}")
    print(f"model_rail_flag = {model.calibration.rail}")
    least, greatest = fine_common_mode(setting.folder / "model_agreement.dat", setting.vdd)
    print(f"fine_cm_min_v = {least:.4f}")
    print(f"fine_cm_max_v = {greatest:.4f}")
    print(f"transistor_minutes = {transistor_minutes:.1f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"model_agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
