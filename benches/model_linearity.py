"""model_linearity: block runs of the corner and sample, the sequencer's calibration on the model, code density."""

import dataclasses
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.blockruns import BlockRunError, setting_from_environment  # noqa: E402
from hawsegsar.characterise import characterise  # noqa: E402
from hawsegsar.linearity import RESOLVED_STEP, code_density_transitions, linearity, resolved_linearity  # noqa: E402
from hawsegsar.measure import LSB_VOLTS, MeasurementError  # noqa: E402
from hawsegsar.model import CLOCK_2MSPS, bench_image, loads_text, parameter_text, run  # noqa: E402

# The scan runs past both ends of the range. Within 1 LSB of every segment boundary (and so of every coarse
# transition, each of which is also one) the step is 1/32 LSB, elsewhere 1/8 LSB, and dense scans then take
# every transition that could set a worst figure to 1/32 LSB. With the trims at zero the gain is off by up to
# about 40 LSB, so that scan runs further.
SPAN = (-12.0, 1036.0)
BEFORE_SPAN = (-48.0, 1072.0)
DENSE_STEP, SPARSE_STEP = 1 / 32, 1 / 8
BEFORE_STEP = 1 / 4


def scan_levels(dense=DENSE_STEP, sparse=SPARSE_STEP, span=SPAN):
    levels, level = [], span[0]
    while level < span[1]:
        levels.append(level)
        distance = abs(level - 8 * round(level / 8))
        level += dense if distance < 1.0 else sparse
    return levels


DIRECTED = Path(__file__).resolve().parents[1] / "tests" / "cases" / "directed_offsets.json"


def figures_of(levels, codes):
    return linearity(code_density_transitions(levels, codes))


def resolved_figures(image, setting, name, parameters, seed, levels, result):
    """Linearity with its worst figures sampled every RESOLVED_STEP, by dense scans at the run's own trims."""
    loads = loads_text(result.calibration)
    scans = []

    def convert(dense):
        scans.append(len(dense))
        return run(image, setting.folder, f"{name}_dense_{len(scans)}", parameters, CLOCK_2MSPS, seed + len(scans),
                   calibrate=False, loads=loads, levels=dense).codes

    return resolved_linearity(levels, result.codes, convert), scans


def segment_errors(found):
    """(largest INL at a segment start, largest INL change across a segment), from transitions 8, 16, ... 1016."""
    starts = {code: found.inl[code - 1] for code in range(8, 1017, 8)}
    start_error = max(abs(value) for value in starts.values())
    gain_error = max(abs(starts[code + 8] - starts[code]) for code in range(8, 1009, 8))
    return start_error, gain_error


def directed_cases(image, setting, figures, seed):
    """Calibration and a coarser scan with both offsets forced to 3 sigma of one sign, then the other."""
    cases = json.loads(DIRECTED.read_text())["cases"]
    if not cases:
        raise MeasurementError(f"{DIRECTED} lists no case")
    levels = scan_levels(BEFORE_STEP, BEFORE_STEP)
    results = []
    for number, case in enumerate(cases):
        shift = float(case["amp_output_offset_v"])
        curve = dataclasses.replace(figures.curve, a=[value + shift for value in figures.curve.a])
        forced = dataclasses.replace(figures, curve=curve)
        forced_offset = float(case["comparator_offset_v"])
        parameters = parameter_text(forced, CLOCK_2MSPS,
                                    {"comparator_offset_coarse": figures.comparator_offset_coarse + forced_offset,
                                     "comparator_offset_fine": figures.comparator_offset_fine + forced_offset})
        result = run(image, setting.folder, f"directed_{number}", parameters, CLOCK_2MSPS, seed + 2000 + number,
                     levels=levels)
        found, _ = resolved_figures(image, setting, f"directed_{number}", parameters, seed + 4000 + 100 * number,
                                    levels, result)
        coarse_missing = [code for code in found.missing_codes if min(code % 64, 64 - code % 64) <= 1]
        results.append((case["name"], found, result.calibration, coarse_missing))
    return results


def main():
    setting = setting_from_environment(minutes=30)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    figures = characterise(setting)
    parameters = parameter_text(figures, CLOCK_2MSPS)
    image = bench_image()

    # trims at zero, then the sequencer's own calibration against the endpoint inputs
    coarse_levels = scan_levels(BEFORE_STEP, BEFORE_STEP, BEFORE_SPAN)
    before = run(image, setting.folder, "before", parameters, CLOCK_2MSPS, seed, calibrate=False, levels=coarse_levels)
    levels = scan_levels()
    after = run(image, setting.folder, "after", parameters, CLOCK_2MSPS, seed + 1000, calibrate=True, levels=levels)
    uncalibrated = figures_of(coarse_levels, before.codes)
    calibrated, scans = resolved_figures(image, setting, "after", parameters, seed + 3000, levels, after)
    for name, found in (("linearity.dat", calibrated), ("linearity_before.dat", uncalibrated)):
        (setting.folder / name).write_text("".join(
            f"{code} {inl:.5f} {dnl:.5f}\n" for code, inl, dnl in zip(range(1, 1023), found.inl, found.dnl)))

    # INL against the end-point line. The offset row reads the best-fit line at mid-scale; the mid-scale
    # transition itself is printed beside it, since calibration pins it to the first endpoint.
    print(f"inl_lsb = {abs(calibrated.inl_max_lsb):.4f}")
    print(f"dnl_min_lsb = {calibrated.dnl_min_lsb:.4f}")
    print(f"dnl_max_lsb = {calibrated.dnl_max_lsb:.4f}")
    print(f"offset_lsb = {calibrated.offset_lsb:.4f}")
    print(f"msb_transition_error_lsb = {calibrated.msb_transition_error_lsb:.4f}")
    print(f"gain_error_lsb = {calibrated.gain_error_lsb:.4f}")
    print(f"missing_codes = {len(calibrated.missing_codes)}")
    print(f"inl_before_lsb = {abs(uncalibrated.inl_max_lsb):.4f}")
    print(f"dnl_min_before_lsb = {uncalibrated.dnl_min_lsb:.4f}")
    print(f"offset_before_lsb = {uncalibrated.offset_lsb:.4f}")
    print(f"msb_transition_error_before_lsb = {uncalibrated.msb_transition_error_lsb:.4f}")
    print(f"rail = {after.calibration.rail}")

    # segment errors: before calibration they are what the trims took out, after it the INL left at the segments
    start_error, gain_error = segment_errors(calibrated)
    print(f"segment_offset_before_lsb = {max(abs(code - 256) for code in after.calibration.offsets) / 8:.3f}")
    print(f"segment_gain_before_lsb = {max(abs(code) for code in after.calibration.slopes) / 8:.3f}")
    print(f"segment_offset_after_lsb = {start_error:.4f}")
    print(f"segment_gain_after_lsb = {gain_error:.4f}")
    directed = directed_cases(image, setting, figures, seed)
    print(f"directed_inl_lsb = {max(abs(found.inl_max_lsb) for _, found, _, _ in directed):.4f}")
    print(f"directed_dnl_min_lsb = {min(found.dnl_min_lsb for _, found, _, _ in directed):.4f}")
    print(f"directed_rail = {max(calibration.rail for _, _, calibration, _ in directed)}")
    print(f"directed_coarse_missing_codes = {sum(len(missing) for _, _, _, missing in directed)}")
    for name, found, calibration, missing in directed:
        print(f"directed case {name}: INL {found.inl_max_lsb:+.3f} LSB, DNL {found.dnl_min_lsb:+.3f} LSB, "
              f"offset codes {calibration.offsets}, rail {calibration.rail}, missing codes {found.missing_codes}")
    print(f"conversions = {len(levels) + len(coarse_levels) + sum(scans)}")
    print(f"INL and DNL after calibration sampled every {RESOLVED_STEP:g} LSB at the transitions that set their "
          f"worst figures ({len(scans)} dense scans, {sum(scans)} levels); the directed cases likewise; the "
          f"figures before calibration every {BEFORE_STEP:g} LSB")
    print(f"offset codes {after.calibration.offsets}, slope codes {after.calibration.slopes}")
    clock = figures.first
    print(f"k {clock.sampler.k:.4f}, alpha {clock.fine.alpha:.4f}, tau {clock.coarse_settling.tau * 1e9:.3f} ns "
          f"(coarse), {clock.fine_settling.tau_fine_sample * 1e9:.3f} ns (fine sample), comparator offset "
          f"{figures.comparator_offset_coarse * 1e3:.3f} mV (coarse) and {figures.comparator_offset_fine * 1e3:.3f} mV (fine)")
    worst_code, worst_volts, worst_error = max(((code, volts, error) for code, points in clock.sampler.points.items()
                                                for volts, error in points), key=lambda point: abs(point[2]))
    print(f"sampling error at the fine sample, largest: {worst_error / LSB_VOLTS:+.3f} LSB (code {worst_code}, "
          f"input {worst_volts * 1e3:+.1f} mV)")
    print("noise (estimated from .noise): amplifier output {:.3f} mV, comparator input {:.3f} mV, sampled kT/C {:.3f} mV"
          .format(figures.noise_amplifier * 1e3, figures.noise_comparator * 1e3, figures.noise_sampled * 1e3))


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, MeasurementError, OSError) as error:
        print(f"model_linearity failed: {error}", file=sys.stderr)
        sys.exit(1)
