"""amp_agreement: the core's amplifier at the fine sample, loaded by fine_dac, against the model's."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.blockruns import PERIOD, BlockRunError, amp_at_fine_sample, amp_curve, setting_from_environment  # noqa: E402
from hawsegsar.settling import amp_settling  # noqa: E402
from hawsegsar.calibration import CalibrationError, interpolate, worst_disagreement  # noqa: E402
from hawsegsar.model import amplifier_text, fine_sample_outputs  # noqa: E402

POINTS = [(-60 + 3 * index) * 1e-3 for index in range(41)]

# One whole coarse step (100 mV times k of about 0.9), alternating in sign so both edges are covered
COARSE_STEP = 0.09


def main():
    setting = setting_from_environment(minutes=10)

    # the model, from its own block runs of the core
    curve = amp_curve(setting)
    tau = amp_settling(setting, PERIOD).tau_fine_sample
    befores = [u + (COARSE_STEP if index % 2 == 0 else -COARSE_STEP) for index, u in enumerate(POINTS)]
    modelled = fine_sample_outputs(setting.folder, amplifier_text(curve, tau), list(zip(POINTS, befores)), PERIOD)

    # the core's transient at the fine sample, after the same clock before
    moving = amp_at_fine_sample(setting, POINTS, COARSE_STEP)
    error, worst_u = worst_disagreement(POINTS, moving, modelled)

    # the same transient against the DC curve: what is left unsettled at the fine sample
    settled = [interpolate(curve.u, curve.a, u) for u in POINTS]
    unsettled, unsettled_u = worst_disagreement(POINTS, moving, settled)

    print(f"max_error_mv = {error * 1e3:.4f}")
    print(f"worst_u_mv = {worst_u * 1e3:.1f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"settle_error_mv = {unsettled * 1e3:.4f}")
    print(f"settle_worst_u_mv = {unsettled_u * 1e3:.1f}")
    for u, transient, model in zip(POINTS, moving, modelled):
        print(f"u {u * 1e3:+6.1f} mV: core {transient * 1e3:9.3f} mV, model {model * 1e3:9.3f} mV, "
              f"difference {(transient - model) * 1e3:+.4f} mV")


if __name__ == "__main__":
    try:
        main()
    except (BlockRunError, CalibrationError, OSError) as error:
        print(f"amp_agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
