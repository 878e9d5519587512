"""near_nyquist: a near-Nyquist tone converted on transistors with the model's calibration loaded, and the
same samples converted by the model (the moving input of design review R1)."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hawsegsar.blockruns import PERIOD, BlockRunError, read_figures, run_deck  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.blockruns import setting_from_environment  # noqa: E402
from hawsegsar.measure import MeasurementError, parse_conversions  # noqa: E402
from hawsegsar.model import bench_image, loads_text, parameter_text, run  # noqa: E402
from segment7 import INPUT_LINE, RESET_RELEASE, converter_body  # noqa: E402

# A lead-in conversion, then 16 more: at 15/32 of the sample rate each sample is 191.25 degrees on from the one
# before, so the 16 land on every multiple of 11.25 degrees, zero crossings and peaks alike.
LEAD_IN = 1
CONVERSIONS = LEAD_IN + 16
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
FREQUENCY = 2e6 * 15 / 32
PHASE = 0.3

TONE_LINE = f"bdiff input_diff 0 v = {AMPLITUDE:.9g} * sin({2 * math.pi * FREQUENCY:.9g} * time + {PHASE})"


def main():
    setting = setting_from_environment(minutes=40)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # the model's calibration, as segment7 takes it
    figures = characterise(setting, tone=True)
    image = bench_image()
    parameters = parameter_text(figures, PERIOD)
    calibration = run(image, setting.folder, "calibration", parameters, PERIOD, seed, levels=[512.5]).calibration
    hex_text = loads_text(calibration)
    (setting.folder / "codes.hex").write_text(hex_text)

    # transistors: the tone, with each sampling instant read where track falls
    link = setting.folder / "near_nyquist_top.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/cosim/near_nyquist_top.vvp")
    if not link.resolve().is_file():
        raise BlockRunError("build/cosim/near_nyquist_top.vvp is missing: run make rtl")
    writes = len(hex_text.split())
    stop = RESET_RELEASE + (writes + 8 + 16 * CONVERSIONS + 4) * PERIOD
    measures = "\n".join(f"meas tran sampled_{index} when v(track)={setting.vdd / 2:.6g} fall={index + 1}"
                         for index in range(CONVERSIONS))
    body = converter_body(stop, "near_nyquist_top.vvp", ((INPUT_LINE, TONE_LINE),), " v(track)", measures)
    text = run_deck(setting, "near_nyquist_converter", body)
    if read_figures(text, ["done_level"])["done_level"] < setting.vdd / 2:
        raise BlockRunError("the tester did not finish its conversions within the run")
    instants = read_figures(text, [f"sampled_{index}" for index in range(CONVERSIONS)])
    times = [instants[f"sampled_{index}"] for index in range(CONVERSIONS)]
    transistor_codes = [one["code"] for one in parse_conversions(text)]
    if len(transistor_codes) != CONVERSIONS:
        raise MeasurementError(f"{len(transistor_codes)} conversions on transistors, not {CONVERSIONS}")

    # the model: the same samples, the same trims, no noise
    omega = 2 * math.pi * FREQUENCY
    samples = [(AMPLITUDE * math.sin(omega * time + PHASE), AMPLITUDE * omega * math.cos(omega * time + PHASE))
               for time in times]
    model_codes = run(image, setting.folder, "samples", parameters, PERIOD, seed, noise=False, calibrate=False,
                      loads=hex_text, samples=samples).codes

    # the first frame after reset runs with the sampler's bootstrap capacitor still charging
    differences = [model - transistor for model, transistor in zip(model_codes, transistor_codes)]
    print(f"max_code_difference_lsb = {max(abs(value) for value in differences[LEAD_IN:])}")
    print(f"lead_in_difference_lsb = {max(abs(value) for value in differences[:LEAD_IN])}")
    for time, (value, rate), model, transistor in zip(times, samples, model_codes, transistor_codes):
        print(f"sample at {time * 1e9:9.2f} ns: input {value * 1e3:+8.2f} mV, slope {rate / 1e6:+6.2f} V/us, "
              f"model {model}, transistors {transistor}, ideal {math.floor(value / (1.6 / 1024) + 512)}")
    print("offset codes by segment: " + " ".join(map(str, calibration.offsets)))
    print("slope codes by segment: " + " ".join(map(str, calibration.slopes)))


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"near_nyquist failed: {error}", file=sys.stderr)
        sys.exit(1)
