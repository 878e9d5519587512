"""Runs of the real-number SystemVerilog model: its parameter file, its bench as make builds it in Verilator, and
its results."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hawsegsar.blockruns import BOLTZMANN, BlockRunError
from hawsegsar.calibration import FINE_BITS
from hawsegsar.measure import FULL_SCALE_CODES, LSB_VOLTS

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "analog_model.sv", ROOT / "benches" / "model" / "model_bench.sv"]
IMAGE = ROOT / "build" / "model" / "model_bench"
PROBE_SOURCES = [ROOT / "model" / "analog_model.sv", ROOT / "benches" / "model" / "amplifier_probe.sv"]

FINE_SAMPLING_CAP = 0.6e-12
CLOCK_2MSPS = 31.25e-9
CLOCK_3MSPS = 1 / 48e6

_STEP_NAME = re.compile(r"^(seg|bit|offset|slope)(\d)$")


class ModelRunError(BlockRunError):
    """The model could not be built or run, or its output can't be read."""


def parameter_text(figures, period, overrides=None):
    """The model's parameter file for one clock period. overrides replace named scalars (directed cases)."""
    clock = figures.clocks.get(period)
    if clock is None:
        raise ModelRunError(f"no block runs at a {period * 1e9:.3f} ns clock")
    decide, regeneration = clock.timing
    kelvin = 273.15 + figures.temperature
    fine_ktc = math.sqrt(2 * BOLTZMANN * kelvin / FINE_SAMPLING_CAP) / clock.fine.alpha
    coarse, fine = clock.coarse_settling, clock.fine_settling
    scalars = {
        "k": clock.sampler.k,
        "alpha": clock.fine.alpha,
        "f0": clock.fine.f0,
        "tau_fine": fine.tau_fine_sample,
        "tau_coarse": coarse.tau,
        "tau_saturated": coarse.tau_saturated,
        "saturated_swing": coarse.saturated_swing,
        "comparator_offset_coarse": figures.comparator_offset_coarse,
        "comparator_offset_fine": figures.comparator_offset_fine,
        "decide_at_1mv": decide,
        "regeneration": regeneration,
        "noise_sampled": figures.noise_sampled,
        "noise_fine_sample": math.hypot(figures.noise_amplifier, fine_ktc),
        "noise_comparator": figures.noise_comparator,
    }
    for name, value in (overrides or {}).items():
        if name not in scalars:
            raise ModelRunError(f"no model parameter {name}")
        scalars[name] = value
    lines = [f"{name} {value:.9g}" for name, value in scalars.items()]
    for code in range(16):
        points = clock.sampler.points.get(code)
        if not points:
            raise ModelRunError(f"no sampling error for coarse code {code}")
        lines += [f"level_point {code} {volts:.9g} {error:.9g}" for volts, error in points]

    # the track delay only acts on a moving input, and the model refuses one without it
    if figures.tone is not None:
        lines += [f"track_delay {order} {value:.9g}" for order, value in enumerate(figures.tone.aperture)]
    for name in FINE_BITS:
        kind, bit = _STEP_NAME.match(name).groups()
        lines.append(f"{kind}_step {bit} {clock.fine.steps[name]:.9g}")
    lines += [f"amp {u:.9g} {a:.9g}" for u, a in zip(figures.curve.u, figures.curve.a)]
    for line in lines:
        if not all(math.isfinite(float(word)) for word in line.split()[1:]):
            raise ModelRunError(f"parameter line {line!r} is not finite")
    return "\n".join(lines) + "\n"


def bench_image(image=IMAGE):
    """The model bench, compiled by make (target model) from the sequencer, the model and the bench."""
    if not Path(image).is_file():
        raise ModelRunError(f"{image} is missing: run make model")
    return Path(image)


def build_probe(folder, sources=PROBE_SOURCES, name="amplifier_probe"):
    """The amplifier probe compiled by Icarus into folder, from the sources as they are now."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelRunError(f"{tool} is not installed")
    image = Path(folder) / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True,
                          text=True, timeout=120)
    if done.returncode != 0:
        raise ModelRunError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


@dataclass(frozen=True)
class Calibration:
    offsets: list
    slopes: list
    rail: int


@dataclass(frozen=True)
class ModelRun:
    codes: list
    calibration: Calibration
    log: str


def run(image, folder, name, parameters, period, seed, noise=True, calibrate=True, levels=None, tone=None,
        loads=None, samples=None, minutes=20):
    """One model run: calibration if asked, then DC levels (in LSB), held samples ((V, V/s) pairs) or a tone
    (samples, cycles, amplitude in V)."""
    folder = Path(folder)
    parameter_file = folder / f"{name}.parameters"
    parameter_file.write_text(parameters)
    codes_file, calibration_file = folder / f"{name}.codes", folder / f"{name}.calibration"
    arguments = [str(image), f"+parameters={parameter_file}", f"+period_ns={period * 1e9:.9g}",
                 f"+seed={seed}", f"+noise={int(noise)}", f"+calibrate={int(calibrate)}", f"+codes={codes_file}",
                 f"+calibration={calibration_file}"]
    if loads is not None:
        loads_file = folder / f"{name}.loads"
        loads_file.write_text(loads)
        arguments.append(f"+loads={loads_file}")
    if levels is not None:
        inputs_file = folder / f"{name}.inputs"
        inputs_file.write_text("".join(f"{level:.9g}\n" for level in levels))
        arguments.append(f"+inputs={inputs_file}")
        expected = len(levels)
    elif samples is not None:
        samples_file = folder / f"{name}.samples"
        samples_file.write_text("".join(f"{value:.9g} {rate:.9g}\n" for value, rate in samples))
        arguments.append(f"+samples={samples_file}")
        expected = len(samples)
    elif tone is not None:
        count, cycles, amplitude = tone
        arguments += [f"+tone_samples={count}", f"+tone_cycles={cycles}", f"+tone_amplitude={amplitude:.9g}"]
        expected = count
    else:
        raise ModelRunError("a model run needs input levels or a tone")

    try:
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=60 * minutes, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"{name}: the model ran longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "MODEL RUN DONE" not in log or "ERROR" in log:
        raise ModelRunError(f"{name}: the model run failed:\n{log[-2000:]}")
    codes = read_codes(codes_file, expected)
    return ModelRun(codes, read_calibration(calibration_file, calibrate), log)


def read_codes(path, expected):
    words = Path(path).read_text().split()
    if len(words) != expected:
        raise ModelRunError(f"{path} holds {len(words)} codes, not {expected}")
    codes = []
    for word in words:
        if not word.isdigit() or int(word) >= FULL_SCALE_CODES:
            raise ModelRunError(f"{path} holds {word!r}, not a code")
        codes.append(int(word))
    return codes


def read_calibration(path, calibrated):
    """Trim codes that the sequencer found; none unless the run calibrated."""
    text = Path(path).read_text()
    if not calibrated:
        if text.strip():
            raise ModelRunError(f"{path} holds a calibration from a run that did not calibrate")
        return None
    offsets, slopes, rail = [None] * 8, [None] * 8, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("offset", "slope") and words[1].isdigit() and int(words[1]) < 8:
            (offsets if words[0] == "offset" else slopes)[int(words[1])] = int(words[2])
        elif len(words) == 2 and words[0] == "rail" and words[1] in ("0", "1"):
            rail = int(words[1])
        else:
            raise ModelRunError(f"{path}: can't read {line!r}")
    if None in offsets or None in slopes or rail is None:
        raise ModelRunError(f"{path} lacks a trim code or the rail flag")
    return Calibration(offsets, slopes, rail)


def loads_text(calibration):
    """Register writes of a calibration, {address, data} in hex, ended by 3fff."""
    lines = [f"{address << 9 | offset:04x}" for address, offset in enumerate(calibration.offsets)]
    lines += [f"{(8 + segment) << 9 | (slope & 0x3f):04x}" for segment, slope in enumerate(calibration.slopes)]
    return "\n".join(lines + ["3fff"]) + "\n"


def volts_to_level(volts):
    return volts / LSB_VOLTS + FULL_SCALE_CODES / 2


def amplifier_text(curve, tau_fine):
    """A parameter file with the amplifier curve and its fine-sample time constant alone."""
    lines = [f"tau_fine {tau_fine:.9g}"] + [f"amp {u:.9g} {a:.9g}" for u, a in zip(curve.u, curve.a)]
    return "\n".join(lines) + "\n"


def fine_sample_outputs(folder, parameters, pairs, period):
    """The model's amplifier output at the fine sample for each (u, u in the clock before)."""
    folder = Path(folder)
    image = build_probe(folder)
    parameter_file, points_file, outputs_file = (folder / f"probe.{suffix}" for suffix in ("parameters", "points", "outputs"))
    parameter_file.write_text(parameters)
    points_file.write_text("".join(f"{now:.9g} {earlier:.9g}\n" for now, earlier in pairs))
    done = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameter_file}", f"+points={points_file}",
                           f"+outputs={outputs_file}", f"+period_ns={period * 1e9:.9g}"], capture_output=True, text=True,
                          timeout=120, cwd=folder)
    log = done.stdout + done.stderr
    if done.returncode != 0 or f"MODEL RUN DONE: {len(pairs)} points" not in log or "ERROR" in log:
        raise ModelRunError(f"the amplifier probe failed:\n{log[-2000:]}")
    values = []
    for word in outputs_file.read_text().split():
        try:
            values.append(float(word))
        except ValueError:
            raise ModelRunError(f"the amplifier probe wrote {word!r}") from None
    if len(values) != len(pairs) or not all(math.isfinite(value) for value in values):
        raise ModelRunError(f"the amplifier probe wrote {len(values)} finite values for {len(pairs)} points")
    return values
