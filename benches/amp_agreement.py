"""amp_agreement: the core's amplifier at the fine sample, loaded by fine_dac, against its own DC curve."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.blockruns import BlockRunError, amp_at_fine_sample, amp_curve, setting_from_environment  # noqa: E402
from hawsegsar.calibration import CalibrationError, interpolate, worst_disagreement  # noqa: E402

POINTS = [(-60 + 3 * index) * 1e-3 for index in range(41)]

# One whole coarse step (100 mV times k of about 0.9), alternating in sign so both edges are covered
COARSE_STEP = 0.09


def main():
    setting = setting_from_environment(minutes=10)
    curve = amp_curve(setting)
    steady = [interpolate(curve.u, curve.a, u) for u in POINTS]
    moving = amp_at_fine_sample(setting, POINTS, COARSE_STEP)
    error, worst_u = worst_disagreement(POINTS, moving, steady)

    # The row's figure, max_error_mv, is kept for the model against the extracted core. Until the model
    # exists, the extracted core's agreement with its own DC curve is printed under a name of its own,
    # so that the row stays open.
    print(f"max_error_extracted_mv = {error * 1e3:.4f}")
    print(f"worst_u_mv = {worst_u * 1e3:.1f}")
    for u, transient, dc in zip(POINTS, moving, steady):
        print(f"u {u * 1e3:+6.1f} mV: transient {transient * 1e3:9.3f} mV, DC {dc * 1e3:9.3f} mV, "
              f"difference {(transient - dc) * 1e3:+.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, CalibrationError, OSError) as error:
        print(f"amp_agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
