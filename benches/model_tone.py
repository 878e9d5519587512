"""model_tone: block runs of the corner, the model's calibration, a -1 dBFS near-Nyquist tone at 2 and 3 MS/s."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.blockruns import BlockRunError, setting_from_environment  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.measure import MeasurementError  # noqa: E402
from hawsegsar.model import CLOCK_2MSPS, CLOCK_3MSPS, bench_image, parameter_text, run  # noqa: E402
from hawsegsar.spectrum import coherent_cycles, tone_figures  # noqa: E402

SAMPLES = 4096
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
NYQUIST_FRACTION = 0.49

# The comparator's noise estimate from .noise leaves out its latch, so the rows take the larger of it and the
# plan's budget; the estimate alone is printed beside them.
COMPARATOR_NOISE_BUDGET = 0.6e-3


def tone(image, folder, figures, period, seed, name, overrides=None):
    sample_rate = 1 / (16 * period)
    cycles, frequency = coherent_cycles(SAMPLES, sample_rate, NYQUIST_FRACTION * sample_rate)
    result = run(image, folder, name, parameter_text(figures, period, overrides), period, seed, calibrate=True,
                 tone=(SAMPLES, cycles, AMPLITUDE))
    (Path(folder) / f"{name}.spectrum_input").write_text(f"{SAMPLES} {cycles} {frequency:.9g}\n")
    return tone_figures(result.codes, cycles), frequency, result


def main():
    setting = setting_from_environment(minutes=30)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    figures = characterise(setting, periods=(CLOCK_2MSPS, CLOCK_3MSPS), tone=True)
    image = bench_image()
    budget = {"noise_comparator": max(COMPARATOR_NOISE_BUDGET, figures.noise_comparator)}

    slow, slow_frequency, slow_run = tone(image, setting.folder, figures, CLOCK_2MSPS, seed, "tone_2msps", budget)
    fast, fast_frequency, _ = tone(image, setting.folder, figures, CLOCK_3MSPS, seed + 1, "tone_3msps", budget)
    estimate, _, _ = tone(image, setting.folder, figures, CLOCK_2MSPS, seed + 2, "tone_noise_estimate")

    # amplifier noise estimated from .noise; comparator noise the larger of that estimate and the budget
    print(f"sndr_db = {slow.sndr_db:.3f}")
    print(f"sfdr_db = {slow.sfdr_db:.3f}")
    print(f"enob_bits = {slow.enob:.3f}")
    print(f"sndr_3msps_db = {fast.sndr_db:.3f}")
    print(f"sfdr_3msps_db = {fast.sfdr_db:.3f}")
    print(f"enob_3msps_bits = {fast.enob:.3f}")
    print(f"sndr_noise_estimate_db = {estimate.sndr_db:.3f}")
    print(f"comparator_noise_estimate_mv = {figures.noise_comparator * 1e3:.4f}")
    print(f"comparator_noise_used_mv = {budget['noise_comparator'] * 1e3:.4f}")
    print(f"amplifier_noise_estimate_mv = {figures.noise_amplifier * 1e3:.4f}")

    # the sampler's own track and hold, transistors with the core as load
    held = figures.tone
    print(f"sampler_hd2_dbc = {held.hd2_dbc:.2f}")
    print(f"sampler_hd3_dbc = {held.hd3_dbc:.2f}")
    print(f"sampler_sfdr_dbc = {held.sfdr_dbc:.2f}")
    print("sampler track delay {:.2f} ps {:+.2f} ps/V {:+.2f} ps/V2, fit residual {:.3f} mV".format(
        *(value * 1e12 for value in held.aperture), held.residual_rms * 1e3))
    print(f"tone at {slow_frequency / 1e3:.2f} kHz ({slow.signal_dbfs:.2f} dBFS) and {fast_frequency / 1e3:.2f} kHz, "
          f"{SAMPLES} samples each; calibration rail {slow_run.calibration.rail}")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"model_tone failed: {error}", file=sys.stderr)
        sys.exit(1)
