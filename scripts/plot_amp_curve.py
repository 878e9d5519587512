"""Plot of the residue amplifier's transfer curve at the three corners (doc/figures/amp_curve.png).

Runs the amp_curve block bench at each corner through signoff, on the extracted core, and plots the DC sweeps it writes.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")


def sweep(corner):
    subprocess.run(["signoff", "sim", "signoff/hawsegsar.toml", "amp_curve", "--corner", corner], cwd=ROOT, check=True)
    path = ROOT / "build/signoff/hawsegsar.sim.amp_curve/spec/amp_curve" / corner / "amp_curve.dat"
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    return [row[0] * 1e3 for row in rows], [row[1] * 1e3 for row in rows]


def main():
    figure, (curve, error) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        inputs, outputs = sweep(corner)
        middle = min(range(len(inputs)), key=lambda index: abs(inputs[index]))
        gain = (outputs[middle + 1] - outputs[middle - 1]) / (inputs[middle + 1] - inputs[middle - 1])
        curve.plot(inputs, outputs, label=f"{corner}, gain {gain:.2f}")
        error.plot(inputs, [out - gain * x for x, out in zip(inputs, outputs)], label=corner)
    curve.set(xlabel="input u (mV, differential)", ylabel="output A(u) (mV)", title="Residue amplifier")
    error.set(xlabel="input u (mV)", ylabel="A(u) - G0 u (mV)", title="Departure from the small-signal line")
    for axes in (curve, error):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "Extracted core, DC sweep of bench amp_curve, outputs loaded with 0.8 pF", fontsize=7)
    figure.tight_layout()
    out = ROOT / "doc/figures/amp_curve.png"
    figure.savefig(out, dpi=90)
    print(out)


if __name__ == "__main__":
    sys.exit(main())
