"""Block runs of the cells at one corner for the model: decks, runs and the figures read from them."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hawsegsar.calibration import FINE_BITS, FineArray
from hawsegsar.measure import MeasurementError, read_columns

PERIOD = 31.25e-9
EDGE = 100e-12
INPUT_COMMON_MODE = 0.6
AMP_COMMON_MODE = 0.7

# ngspice reports trouble in many forms, and a log holding any of them gives no figure
_TROUBLE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                      r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                      r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
                      r"^Too (few|many) parameters for subcircuit", re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$")


class BlockRunError(Exception):
    """A block run failed or its output can't give the figure."""


@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    minutes: float = 15
    temperature: float = 27.0
    seed: int = 1


# Each block of a mismatch sample draws from its own seed, derived from the sample's, so that the sampler, the
# fine array and the core are independent. A deck that holds two blocks draws the other one's mismatch too,
# but only as a load.
BLOCK_SEEDS = {"core": 1, "sampler": 2, "fine_dac": 3}


def block_seed(seed, block):
    if block not in BLOCK_SEEDS:
        raise BlockRunError(f"no seed for block {block!r}")
    if seed < 1:
        raise BlockRunError(f"sample seed {seed} is not a positive whole number")
    return len(BLOCK_SEEDS) * seed + BLOCK_SEEDS[block]


def setting_from_environment(minutes=15):
    """The corner's files and folder, as signoff hands them to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)}")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    if not seed.isdigit() or int(seed) < 1:
        raise BlockRunError(f"SIGNOFF_SEED is {seed!r}, not a positive whole number")
    setting = Setting(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                      Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
                      os.environ.get("SIGNOFF_CORNER", "unknown"), minutes, float(os.environ.get("SIGNOFF_TEMP", "27")),
                      int(seed))
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BlockRunError(f"no such file: {path}")
    setting.folder.mkdir(parents=True, exist_ok=True)
    return setting


_MAX_STEP = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+0\s+)(\S+)\s*$", re.M)


def run_deck(setting, name, body, block=None):
    """Write name.sp beside the others, run it there and return its log. Any ngspice trouble raises. block names
    the cell whose mismatch the run characterises, and so its seed; a whole-converter run keeps the sample's.

    A transient that stops with 'Timestep too small' runs again with half its maximum step, and then with a
    quarter. The kit's models meet this now and then on one step size at one corner and pass on either side of
    it: a comparator staircase at ff_hot with mismatch stopped at 1 ns, 0.7 ns and 0.5 ns and passed at 0.25 ns."""
    try:
        return _run_once(setting, name, body, block)
    except BlockRunError as error:
        match = _MAX_STEP.search(body)
        if "Timestep too small" not in str(error) or not match:
            raise
        last = error
    for suffix, divisor in (("finer", 2), ("finest", 4)):
        step = f"{float(match[2].rstrip('np')) / divisor:g}{match[2][-1]}"
        try:
            return _run_once(setting, f"{name}_{suffix}", _MAX_STEP.sub(lambda found: found[1] + step, body, count=1),
                             block)
        except BlockRunError as error:
            if "Timestep too small" not in str(error):
                raise
            last = error
    raise last


def _run_once(setting, name, body, block):
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    # ngspice keeps the first seed it reads, so the block's comes before the header's
    seed = f".option seed={block_seed(setting.seed, block)}\n" if block else ""
    deck.write_text(f"* {name} at {setting.corner}\n{seed}.include \"{setting.header}\"\n"
                    f".include \"{setting.netlist}\"\n\n{body.strip()}\n.end\n")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=os.environ.copy(), timeout=60 * setting.minutes)
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"{name}: ngspice ran longer than {setting.minutes} minutes") from None
    text = log.read_text(errors="replace")
    trouble = _TROUBLE.search(text)
    if trouble:
        line = text[text.rfind("\n", 0, trouble.start()) + 1:].split("\n", 1)[0].strip()
        raise BlockRunError(f"{name}: ngspice reported {line!r}; see {log}")
    if done.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    return text


def read_figures(text, names):
    """The figures printed as 'name = number', the last of each kept. A missing or non-finite figure raises."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                raise BlockRunError(f"figure {match[1]} is not a number: {line.strip()!r}") from None
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockRunError(f"no figure {', '.join(missing)} in the log")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BlockRunError(f"figure {', '.join(bad)} is not finite")
    return found


def read_table(path, count):
    """Columns of a wrdata file (the sweep or time kept once). A missing file, a short row or a NaN raises."""
    if not Path(path).is_file():
        raise BlockRunError(f"no such file: {path}")
    try:
        columns = read_columns(path, count)
    except MeasurementError as error:
        raise BlockRunError(str(error)) from None
    if not all(math.isfinite(value) for column in columns for value in column):
        raise BlockRunError(f"{path} holds a value that is not finite")
    return columns


def ramp_threshold(levels, decisions):
    """Input level at which an evenly stepped ramp's decisions change, counted as a code density: the first level
    less half a step, plus one step for each decision that reads as the first one did.

    A comparator with mismatch at ff_hot was seen to flip back once at 0.1 mV steps right at its threshold, so
    changes within three steps of each other are counted. Changes further apart mean a broken run and raise."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise BlockRunError("a ramp needs two or more samples, one decision each")
    step = levels[1] - levels[0]
    if step == 0 or any(abs((later - earlier) - step) > 1e-9 * abs(step) for earlier, later in zip(levels, levels[1:])):
        raise BlockRunError("the ramp's levels are not evenly stepped")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not changes or decisions[0] == decisions[-1]:
        raise BlockRunError("the decision never changes over the ramp")
    if changes[-1] - changes[0] > 3:
        raise BlockRunError(f"the decision changes {len(changes)} times over one ramp, {changes[-1] - changes[0]} steps apart")
    return levels[0] - step / 2 + step * decisions.count(decisions[0])


# Sources

def supplies(with_references=True):
    lines = ["vsup vdd_source 0 {vdd}", "rsup vdd_source vdd 0.5"]
    if with_references:
        lines += ["vrefp_source refp_source 0 {1.0 + 0}", "rrefp refp_source vrefp 10", "crefp vrefp 0 100p",
                  "vrefn_source refn_source 0 {0.2 + 0}", "rrefn refn_source vrefn 10", "crefn vrefn 0 100p",
                  "vcmt_source cmt_source 0 {0.7 + 0}", "rcmt cmt_source vcmt 50", "ccmt vcmt 0 100p"]
    return lines


def bias():
    return ["vbias_supply bias_supply 0 {vdd}", "ibias bias_supply ibias 25u", "rbias bias_supply ibias 2meg"]


def idle_comparator(amplifier_nodes):
    """The core with its comparator held in reset (clock low) and its inputs at a fine-phase common mode."""
    return ["vidle idle 0 {0.7 + 0}", f"xcore {amplifier_nodes} idle idle 0 idle_decision idle_decision_b vdd 0 core"]


def pwl(points):
    """A pwl() argument from (time, value) pairs; a value may be a brace expression."""
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def logic_line(node, levels):
    """A control line that takes levels[n] in clock n, with real edges and a 100 ohm source."""
    high = "{vdd}"
    points = [(0.0, high if levels[0] else 0)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_time = index * PERIOD
            points += [(edge_time, high if levels[index - 1] else 0), (edge_time + EDGE, high if levels[index] else 0)]
    return [f"v_{node} {node}_source 0 {pwl(points)}", f"r_{node} {node}_source {node} 100"]


def fixed_line(node, high):
    return [f"v_{node} {node}_source 0 {'{vdd}' if high else 0}", f"r_{node} {node}_source {node} 100"]


# residue_amp DC transfer

@dataclass(frozen=True)
class AmpCurve:
    u: list
    a: list
    output_common_mode: float


def amp_curve(setting):
    body = "\n".join([
        *supplies(with_references=False), *bias(),
        "vcm cm 0 {0.7 + 0}",
        "vdiff diff 0 0",
        "epos inp_source cm diff 0 0.5",
        "eneg inn_source cm diff 0 -0.5",
        "rinp inp_source inp 100",
        "rinn inn_source inn 100",
        *idle_comparator("inp inn outp outn ibias"),
        "cloadp outp 0 0.8p",
        "cloadn outn 0 0.8p",
        ".control",
        "save v(outp) v(outn)",
        "dc vdiff -0.7 0.7 1m",
        "let transfer = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        "wrdata amp_curve.dat transfer common",
        ".endc",
    ])
    run_deck(setting, "amp_curve", body, "core")
    u, a, common = read_table(setting.folder / "amp_curve.dat", 2)
    if len(u) != 1401 or abs(u[0] + 0.7) > 1e-6 or abs(u[-1] - 0.7) > 1e-6:
        raise BlockRunError(f"the amplifier sweep has {len(u)} points from {u[0]} to {u[-1]}")
    middle = min(range(len(u)), key=lambda index: abs(u[index]))
    return AmpCurve(u, a, common[middle])


# k is taken from two DC inputs 25 mV either side of code 8's centred level
K_INPUTS = (0.025, 0.075)


# fine_dac: alpha, F0 and the bit steps (the run is benches/model/fine_steps.sp)

# comparator inputs as load, the 16/0.5 um pair averaged over a clock
COMPARATOR_LOAD = ("ccomparator_p topp 0 75f", "ccomparator_n topn 0 75f")

BASELINE = {"seg2": 1, "bit2": 1, "offset8": 1, "slope6": 1}
CLOCK7_CODE = {"bit2": 1, "offset8": 1, "slope6": 1}


def fine_array_from_tops(figures, tops):
    """Steps are F(bit low) - F(bit high), so a positive step means that a rising code lowers F."""
    alpha = (figures["top_after"] - figures["top_before"]) / (figures["input_after"] - figures["input_before"])
    if not math.isfinite(alpha) or alpha <= 0:
        raise BlockRunError(f"the fine array gives alpha = {alpha}")
    steps = {}
    for number, bit in enumerate(FINE_BITS):
        left, toggled, right = tops[2 * number], tops[2 * number + 1], tops[2 * number + 2]
        change = (toggled - (left + right) / 2) / alpha
        steps[bit] = change if BASELINE.get(bit, 0) else -change
    baseline = tops[0] / alpha + figures["input_sampled"]
    f0 = baseline + sum(steps[bit] for bit, level in BASELINE.items() if level)
    return FineArray(alpha, f0, steps)


# comparator input offset

def comparator_offset(setting, common_mode, phase="fine_phase", near=None):
    """Threshold of inp - inn: a coarse staircase over +-10 mV, then a fine one around what it found.

    With near (the same comparator's threshold at another common mode) one staircase of 0.2 mV steps over
    +-2 mV around it is tried first, and the full search runs only if the threshold is not inside it."""
    if near is not None:
        try:
            return comparator_threshold(setting, f"comparator_{phase}_near", common_mode, near, 2e-3, 0.2e-3)
        except BlockRunError as error:
            if "never changes" not in str(error):
                raise
    rough = comparator_threshold(setting, f"comparator_{phase}_rough", common_mode, 0.0, 10e-3, 1e-3)
    return comparator_threshold(setting, f"comparator_{phase}", common_mode, rough, 1e-3, 0.1e-3)


def comparator_threshold(setting, name, common_mode, centre, span, resolution):
    """A rising and a falling staircase, one level a clock, and the mean of their two thresholds."""
    count = int(round(2 * span / resolution)) + 1
    levels = [centre - span + index * resolution for index in range(count)]
    staircase = levels + levels[::-1]
    clocks = len(staircase) + 1

    # each level is set in the low half and decided at the rising edge in the middle of the clock
    points = [(0.0, f"{staircase[0]:.7g}")]
    for clock in range(1, len(staircase)):
        edge_time = clock * PERIOD
        points += [(edge_time, f"{staircase[clock - 1]:.7g}"), (edge_time + EDGE, f"{staircase[clock]:.7g}")]
    lines = [
        *supplies(with_references=False),
        f"vclk clk_source 0 pulse(0 {{vdd}} {PERIOD / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        f"vdiff input_diff 0 {pwl(points)}",
        f"binp inp_source 0 v = {common_mode:.6g} + v(input_diff)/2",
        f"binn inn_source 0 v = {common_mode:.6g} - v(input_diff)/2",
        "rinp inp_source inp 2k",
        "rinn inn_source inn 2k",
        "ctopp inp 0 650f",
        "ctopn inn 0 650f",
        *bias(), "vamp_in amp_in 0 {0.7 + 0}",
        "xcore amp_in amp_in amp_outp amp_outn ibias inp inn clk decision decision_b vdd 0 core",
        "xwire_decision decision 0 cparasitic c=20f",
        ".control",
        "save v(decision)",
        f"tran 50p {clocks * PERIOD:.6g} 0 1n",
    ]
    for clock in range(len(staircase)):
        lines.append(f"meas tran decision_{clock} find v(decision) at={clock * PERIOD + PERIOD - 2e-9:.6g}")
    lines.append(".endc")
    text = run_deck(setting, name, "\n".join(lines), "core")
    figures = read_figures(text, [f"decision_{clock}" for clock in range(len(staircase))])
    decisions = [figures[f"decision_{clock}"] > setting.vdd / 2 for clock in range(len(staircase))]
    rising = ramp_threshold(levels, decisions[:count])
    falling = ramp_threshold(levels[::-1], decisions[count:])
    return (rising + falling) / 2


# comparator decision time

TIMING_INPUTS = (-10e-3, 1e-3, -1e-3, 1e-3, -1e-3, 10e-3, -10e-3, 10e-3, -10e-3)


def comparator_timing(setting, common_mode, offset, period):
    """(decision time at 1 mV, regeneration time constant) from clocks of alternating sign past the offset."""
    clocks = len(TIMING_INPUTS) + 1
    points = [(0.0, f"{offset + TIMING_INPUTS[0]:.7g}")]
    for clock in range(1, len(TIMING_INPUTS)):
        edge_time = clock * period
        points += [(edge_time, f"{offset + TIMING_INPUTS[clock - 1]:.7g}"),
                   (edge_time + EDGE, f"{offset + TIMING_INPUTS[clock]:.7g}")]
    lines = [
        *supplies(with_references=False),
        f"vclk clk_source 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})",
        "rclk clk_source clk 50",
        f"vdiff input_diff 0 {pwl(points)}",
        f"binp inp_source 0 v = {common_mode:.6g} + v(input_diff)/2",
        f"binn inn_source 0 v = {common_mode:.6g} - v(input_diff)/2",
        "rinp inp_source inp 2k",
        "rinn inn_source inn 2k",
        "ctopp inp 0 650f",
        "ctopn inn 0 650f",
        *bias(), "vamp_in amp_in 0 {0.7 + 0}",
        "xcore amp_in amp_in amp_outp amp_outn ibias inp inn clk decision decision_b vdd 0 core",
        "xwire_decision decision 0 cparasitic c=20f",
        ".control",
        "save v(clk) v(decision)",
        f"tran 20p {clocks * period:.6g} 0 50p",
    ]
    # the first clock sets the latch low, so every later clock flips it once, after its own rising edge
    for clock in range(1, len(TIMING_INPUTS)):
        lines.append(f"meas tran delay_{clock} trig v(clk) val={setting.vdd / 2:.6g} rise={clock + 1} "
                     f"targ v(decision) val={setting.vdd / 2:.6g} td={clock * period + period / 2:.6g} cross=1")
    lines.append(".endc")
    name = f"comparator_timing_{round(1e-6 / period)}mhz"
    text = run_deck(setting, name, "\n".join(lines), "core")
    figures = read_figures(text, [f"delay_{clock}" for clock in range(1, len(TIMING_INPUTS))])
    delays = [figures[f"delay_{clock}"] for clock in range(1, len(TIMING_INPUTS))]
    return timing_from_delays(delays, period)


def timing_from_delays(delays, period):
    """The slowest decision at each overdrive, and tau = (t(1 mV) - t(10 mV)) / ln 10."""
    small = [delay for delay, level in zip(delays, TIMING_INPUTS[1:]) if abs(level) < 5e-3]
    large = [delay for delay, level in zip(delays, TIMING_INPUTS[1:]) if abs(level) > 5e-3]
    if not small or not large or not all(0 < delay < period / 2 for delay in delays):
        raise BlockRunError(f"comparator decision times {delays} do not fit the clock's high half ({period / 2:.3g} s)")
    slow, fast = max(small), max(large)
    regeneration = (slow - fast) / math.log(10)
    if regeneration <= 0:
        raise BlockRunError(f"the comparator decides 1 mV ({slow:.3g} s) no slower than 10 mV ({fast:.3g} s)")
    return slow, regeneration


# the amplifier loaded by the fine array

def amplifier_into_fine_array(difference, reset_top_lines):
    """The core's amplifier driven differentially around vcmt, its comparator idle, loaded by fine_dac as in the
    transfer clock (follow on, the clock-7 code)."""
    lines = [
        *supplies(), *bias(),
        f"vdiff input_diff 0 {difference}",
        f"binp inp_source 0 v = {AMP_COMMON_MODE} + v(input_diff)/2",
        f"binn inn_source 0 v = {AMP_COMMON_MODE} - v(input_diff)/2",
        "rinp inp_source inp 100",
        "rinn inn_source inn 100",
        *reset_top_lines,
        *fixed_line("follow", True),
    ]
    for bit in FINE_BITS:
        lines += fixed_line(bit, CLOCK7_CODE.get(bit, 0))
    lines += [
        *idle_comparator("inp inn outp outn ibias"),
        "xfine outp outn vrefp vrefn vcmt follow reset_top " + " ".join(FINE_BITS) + " topp topn vdd 0 fine_dac",
        "xwire_ampp outp 0 cparasitic c=15f",
        "xwire_ampn outn 0 cparasitic c=15f",
        "xwire_finep topp 0 cparasitic c=10f",
        "xwire_finen topn 0 cparasitic c=10f",
        *COMPARATOR_LOAD,
    ]
    return lines


# noise from .noise

NOISE_LOW, NOISE_HIGH = 1e3, 10e9


COMPARATOR_SCHEMATIC = Path(__file__).resolve().parents[1] / "build" / "cells" / "comparator.spice"


def comparator_front_end():
    """The comparator's tail and input pair (XM0, XM1, XM2) as its schematic sizes them: {name: parameters}."""
    if not COMPARATOR_SCHEMATIC.is_file():
        raise BlockRunError(f"no such file: {COMPARATOR_SCHEMATIC}; run make cells")
    found = {}
    for line in COMPARATOR_SCHEMATIC.read_text().splitlines():
        words = line.split()
        if len(words) > 6 and words[0] in ("XM0", "XM1", "XM2") and words[5] == "sg13_lv_nmos":
            found[words[0]] = " ".join(words[6:])
    if sorted(found) != ["XM0", "XM1", "XM2"]:
        raise BlockRunError(f"{COMPARATOR_SCHEMATIC} no longer has the tail XM0 and the pair XM1, XM2 as NMOS")
    return found


def noise_figures(setting, comparator_bandwidth, comparator_common_mode):
    """(rms at the amplifier output with fine_dac as load, rms at the comparator input over its bandwidth).

    A clocked latch has no DC point that looks like the start of a decision, and with mismatch its balanced
    point can sit anywhere near its trip point, so .noise there gives nothing steady. The comparator's figure
    is therefore that of its front end alone: the tail gated on and the input pair, sized as in the schematic
    and with its own mismatch, drains held at vdd as they are when a decision starts. The drain currents are
    read through noiseless current-controlled sources."""
    front_end = comparator_front_end()
    lines = amplifier_into_fine_array("0 ac 1", fixed_line("reset_top", True))
    lines += [
        "vcomparator comparator_diff 0 0 ac 1",
        f"bcomparator_p comparator_p 0 v = {comparator_common_mode:.6g} + v(comparator_diff)/2",
        f"bcomparator_n comparator_n 0 v = {comparator_common_mode:.6g} - v(comparator_diff)/2",
        f"xfront_tail front_tail vdd 0 0 sg13_lv_nmos {front_end['XM0']}",
        f"xfront_p front_drain_p comparator_p front_tail 0 sg13_lv_nmos {front_end['XM1']}",
        f"xfront_n front_drain_n comparator_n front_tail 0 sg13_lv_nmos {front_end['XM2']}",
        "vfront_p vdd front_drain_p 0",
        "vfront_n vdd front_drain_n 0",
        "hfront_p front_out_p 0 vfront_p 1k",
        "hfront_n front_out_n 0 vfront_n 1k",
        ".control",
        f"noise v(outp, outn) vdiff dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "setplot noise2",
        "print onoise_total",
        f"noise v(front_out_p, front_out_n) vcomparator dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "setplot noise3",
        "wrdata comparator_noise.dat inoise_spectrum",
        ".endc",
    ]
    text = run_deck(setting, "noise", "\n".join(lines), "core")
    amplifier = read_figures(text, ["onoise_total"])["onoise_total"]
    frequency, density = read_table(setting.folder / "comparator_noise.dat", 1)
    comparator = math.sqrt(integrate_below(frequency, [value ** 2 for value in density], comparator_bandwidth))
    if not amplifier > 0 or not comparator > 0:
        raise BlockRunError(f"noise reads {amplifier} V at the amplifier and {comparator} V at the comparator")
    return amplifier, comparator


def integrate_below(frequency, power, limit):
    """Trapezoidal integral of a density over frequency up to limit, which must lie inside the sweep."""
    if not frequency[0] < limit <= frequency[-1]:
        raise BlockRunError(f"the noise sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not reach {limit:g} Hz")
    total = 0.0
    for index in range(1, len(frequency)):
        low, high = frequency[index - 1], frequency[index]
        if low >= limit:
            break
        top = min(high, limit)
        value = power[index - 1] + (power[index] - power[index - 1]) * (top - low) / (high - low)
        total += (power[index - 1] + value) / 2 * (top - low)
    return total


# sampled kT/C, on sixteen 193 fF coarse units a side

BOLTZMANN = 1.380649e-23
COARSE_SAMPLING_CAP = 3.1e-12


# residue_amp at the fine sample, loaded by fine_dac


def amp_at_fine_sample(setting, points, coarse_step):
    """outp - outn at the end of a clock-7-like clock for each u, after a clock at u +- coarse_step."""
    lead = 2
    clocks = lead + 2 * len(points)
    levels = [0.0] * lead
    for index, u in enumerate(points):
        levels += [u + (coarse_step if index % 2 == 0 else -coarse_step), u]
    difference = [(0.0, f"{levels[0]:.6g}")]
    for clock in range(1, clocks):
        if levels[clock] != levels[clock - 1]:
            difference += [(clock * PERIOD, f"{levels[clock - 1]:.6g}"), (clock * PERIOD + EDGE, f"{levels[clock]:.6g}")]

    # top plates reset in each point's clock and released at its end, as in clock 7
    reset_top = [1] * lead + [0, 1] * len(points)
    lines = amplifier_into_fine_array(pwl(difference), logic_line("reset_top", reset_top))
    lines += [
        ".control",
        "save v(outp) v(outn)",
        f"tran 50p {clocks * PERIOD:.6g} 0 200p",
        "let output_difference = v(outp) - v(outn)",
    ]
    for index in range(len(points)):
        lines.append(f"meas tran point_{index} find output_difference at={(lead + 2 * index + 2) * PERIOD - 0.2e-9:.6g}")
    lines.append(".endc")
    text = run_deck(setting, "amp_fine_sample", "\n".join(lines), "core")
    figures = read_figures(text, [f"point_{index}" for index in range(len(points))])
    return [figures[f"point_{index}"] for index in range(len(points))]
