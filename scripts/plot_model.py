"""Plots of the model's linearity and spectrum at the typical corner (doc/figures/model_inl_dnl.png and
doc/figures/model_spectrum.png), from fresh runs of the model_linearity and model_tone benches."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hawsegsar.spectrum import tone_figures  # noqa: E402

OUT = ROOT / "build" / "plots"


def run(bench):
    subprocess.run(["signoff", "sim", "signoff/hawsegsar.toml", bench, "--corner", "tt", "--samples", "0",
                    "--out", str(OUT / bench)], cwd=ROOT, check=True)
    return OUT / bench / "spec" / bench / "tt"


def columns(path):
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def linearity_plot(folder):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for name, label, colour in (("linearity_before.dat", "trims at zero", "tab:gray"),
                                ("linearity.dat", "after calibration", "tab:blue")):
        codes, inl, dnl = columns(folder / name)
        inl_axes.plot(codes, inl, label=label, color=colour, linewidth=0.7)
        dnl_axes.plot(codes, dnl, label=label, color=colour, linewidth=0.7)
    inl_axes.set(ylabel="INL (LSB)", title="Model at tt: code-density INL (end-point line) and DNL")
    dnl_axes.set(xlabel="code", ylabel="DNL (LSB)")
    for axes in (inl_axes, dnl_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "Real-number model, parameters from block runs of the extracted core and schematic "
                "sampler and fine array, bench model_linearity", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc/figures/model_inl_dnl.png", dpi=80)


def spectrum_plot(folder):
    samples, cycles, frequency = (folder / "tone_2msps.spectrum_input").read_text().split()
    codes = [int(word) for word in (folder / "tone_2msps.codes").read_text().split()]
    figures = tone_figures(codes, int(cycles))
    values = numpy.array(codes, dtype=float) - numpy.mean(codes)
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    full_scale = (512 * len(codes) / 2) ** 2
    frequencies = numpy.arange(len(power)) / len(codes) * 2.0
    figure, axes = plt.subplots(figsize=(8, 3.6))
    axes.plot(frequencies[1:], 10 * numpy.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.set(xlabel="frequency (MHz, 2 MS/s)", ylabel="dBFS", ylim=(-140, 5),
             title=f"Model at tt, {float(frequency) / 1e3:.1f} kHz at -1 dBFS: SNDR {figures.sndr_db:.1f} dB, "
                   f"SFDR {figures.sfdr_db:.1f} dB")
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, f"{samples} samples, bench model_tone, amplifier noise from .noise, comparator noise "
                "the larger of its .noise estimate and 0.6 mV", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc/figures/model_spectrum.png", dpi=80)


def main():
    linearity_plot(run("model_linearity"))
    spectrum_plot(run("model_tone"))


if __name__ == "__main__":
    sys.exit(main())
