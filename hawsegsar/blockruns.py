"""Block runs of the cells at one corner for the model: decks, runs and the figures read from them."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from hawsegsar.calibration import FINE_BITS, FineArray, Model, dac_level
from hawsegsar.measure import LSB_VOLTS, MeasurementError, read_columns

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


def setting_from_environment(minutes=15):
    """The corner's files and folder, as signoff hands them to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not set: {', '.join(missing)}")
    setting = Setting(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                      Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
                      os.environ.get("SIGNOFF_CORNER", "unknown"), minutes)
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BlockRunError(f"no such file: {path}")
    setting.folder.mkdir(parents=True, exist_ok=True)
    return setting


def run_deck(setting, name, body):
    """Write name.sp beside the others, run it there and return its log. Any ngspice trouble raises."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(f"* {name} at {setting.corner}\n.include \"{setting.header}\"\n.include \"{setting.netlist}\"\n\n"
                    f"{body.strip()}\n.end\n")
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
    """Input level at which the decisions of a monotonic ramp change, midway between the two samples around it."""
    if len(levels) != len(decisions) or len(levels) < 2:
        raise BlockRunError("a ramp needs two or more samples, one decision each")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not changes:
        raise BlockRunError("the decision never changes over the ramp")
    if len(changes) > 1:
        raise BlockRunError(f"the decision changes {len(changes)} times over one ramp")
    index = changes[0]
    return (levels[index - 1] + levels[index]) / 2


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
        "dc vdiff -0.1 0.1 1m",
        "let transfer = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        "wrdata amp_curve.dat transfer common",
        ".endc",
    ])
    run_deck(setting, "amp_curve", body)
    u, a, common = read_table(setting.folder / "amp_curve.dat", 2)
    if len(u) != 201 or abs(u[0] + 0.1) > 1e-6 or abs(u[-1] - 0.1) > 1e-6:
        raise BlockRunError(f"the amplifier sweep has {len(u)} points from {u[0]} to {u[-1]}")
    middle = min(range(len(u)), key=lambda index: abs(u[index]))
    return AmpCurve(u, a, common[middle])


# sampler: k and the coarse DAC levels

# (input in volts, coarse code of clocks 3 to 6, resolved code)
SAMPLER_FRAMES = (
    (0.0, (8, 8, 8, 8), 8),
    (0.1, (8, 8, 8, 8), 8),
    ((380 - 512) * LSB_VOLTS, (8, 4, 6, 5), 5),
)


def sampler_levels(setting):
    """(k, {coarse code: DAC level error in volts}) from the top plates at the end of clock 7 of each frame."""
    frame_clocks = 8
    clocks = frame_clocks * len(SAMPLER_FRAMES)
    track = [1 if clock % frame_clocks < 3 else 0 for clock in range(clocks)]
    centre = [1 if clock % frame_clocks == 7 else 0 for clock in range(clocks)]
    codes = []
    for _, trials, resolved in SAMPLER_FRAMES:
        codes += [0, 0, 0, *trials, resolved]

    # the input moves to the next level early in the next frame's track
    difference = [(0.0, f"{SAMPLER_FRAMES[0][0]:.9g}")]
    for index in range(1, len(SAMPLER_FRAMES)):
        begin = index * frame_clocks * PERIOD + 2e-9
        difference += [(begin, f"{SAMPLER_FRAMES[index - 1][0]:.9g}"), (begin + EDGE, f"{SAMPLER_FRAMES[index][0]:.9g}")]

    lines = [
        *supplies(), *bias(),
        f"vdiff input_diff 0 {pwl(difference)}",
        f"binp inp_source 0 v = {INPUT_COMMON_MODE} + v(input_diff)/2",
        f"binn inn_source 0 v = {INPUT_COMMON_MODE} - v(input_diff)/2",
        "rinp inp_source vinp 50",
        "rinn inn_source vinn 50",
        *logic_line("track", track),
        *logic_line("hold_top", track),
        *logic_line("centre", centre),
    ]
    for bit, weight in zip((3, 2, 1, 0), (8, 4, 2, 1)):
        lines += logic_line(f"coarse{bit}", [1 if code & weight else 0 for code in codes])
    lines += [
        "xsampler vinp vinn vrefp vrefn vcmt track hold_top coarse3 coarse2 coarse1 coarse0 centre topp topn vdd 0 sampler",
        *idle_comparator("topp topn outp outn ibias"),
        "xwire_topp topp 0 cparasitic c=10f",
        "xwire_topn topn 0 cparasitic c=10f",
        "cloadp outp 0 0.8p",
        "cloadn outn 0 0.8p",
        ".control",
        "save v(topp) v(topn)",
        f"tran 0.1n {clocks * PERIOD:.6g}",
        "let top_difference = v(topp) - v(topn)",
    ]
    for index in range(len(SAMPLER_FRAMES)):
        lines.append(f"meas tran top_{index} find top_difference at={((index + 1) * frame_clocks * PERIOD - 0.2e-9):.6g}")
    lines.append(".endc")
    text = run_deck(setting, "sampler_levels", "\n".join(lines))
    figures = read_figures(text, [f"top_{index}" for index in range(len(SAMPLER_FRAMES))])
    tops = [figures[f"top_{index}"] for index in range(len(SAMPLER_FRAMES))]
    return levels_from_tops(tops)


def levels_from_tops(tops):
    """k from the two code-8 frames, then each frame's DAC level error with that k."""
    (low_input, _, _), (high_input, _, _) = SAMPLER_FRAMES[0], SAMPLER_FRAMES[1]
    k = (tops[0] - tops[1]) / (high_input - low_input)
    if not math.isfinite(k) or k <= 0:
        raise BlockRunError(f"the sampler gives k = {k}, so the top plates do not follow the input")
    errors = {}
    for top, (level, _, resolved) in zip(tops, SAMPLER_FRAMES):
        errors.setdefault(resolved, []).append(top / k + level - dac_level(resolved))
    return k, {code: sum(values) / len(values) for code, values in errors.items()}


# fine_dac: alpha, F0 and the bit steps

# comparator inputs as load, the 16/0.5 um pair averaged over a clock
COMPARATOR_LOAD = ("ccomparator_p topp 0 75f", "ccomparator_n topn 0 75f")

BASELINE = {"seg2": 1, "bit2": 1, "offset8": 1, "slope6": 1}
SETTLE = 15.5e-9


def fine_steps(setting, output_common_mode, step=0.1):
    """FineArray referred to the amplifier output, and the top plates' common mode in the fine phase."""
    first_slot = 9
    clocks = first_slot + 2 * len(FINE_BITS) + 1
    reset_top = [1 if clock < 3 or clock == 7 else 0 for clock in range(clocks)]
    follow = [1 if clock < 8 else 0 for clock in range(clocks)]
    half = step / 2

    # differential step in clock 4 gives alpha; it returns in clock 7, with the top plates reset
    rise, back = 4 * PERIOD + 2e-9, 7 * PERIOD + 10e-9
    positive = pwl([(0, "{amp_cm}"), (rise, "{amp_cm}"), (rise + EDGE, f"{{amp_cm + {half}}}"),
                    (back, f"{{amp_cm + {half}}}"), (back + EDGE, "{amp_cm}")])
    negative = pwl([(0, "{amp_cm}"), (rise, "{amp_cm}"), (rise + EDGE, f"{{amp_cm - {half}}}"),
                    (back, f"{{amp_cm - {half}}}"), (back + EDGE, "{amp_cm}")])

    lines = [
        f".param amp_cm={output_common_mode:.6g}",
        *supplies(),
        f"vinp_source inp_source 0 {positive}",
        f"vinn_source inn_source 0 {negative}",
        "rinp inp_source inp 3k",
        "rinn inn_source inn 3k",
        *logic_line("reset_top", reset_top),
        *logic_line("follow", follow),
    ]

    # each bit inverted alone in clock 9 + 2n, the baseline back in the next clock
    for number, bit in enumerate(FINE_BITS):
        base = BASELINE.get(bit, 0)
        levels = [base] * clocks
        levels[first_slot + 2 * number] = 1 - base
        lines += logic_line(bit, levels)
    lines += [
        "xfine inp inn vrefp vrefn vcmt follow reset_top " + " ".join(FINE_BITS) + " topp topn vdd 0 fine_dac",
        "xwire_ampp inp 0 cparasitic c=15f",
        "xwire_ampn inn 0 cparasitic c=15f",
        "xwire_finep topp 0 cparasitic c=10f",
        "xwire_finen topn 0 cparasitic c=10f",
        *COMPARATOR_LOAD,
        ".control",
        "save v(topp) v(topn) v(inp) v(inn)",
        f"tran 50p {clocks * PERIOD:.6g} 0 200p",
        "let top_difference = v(topp) - v(topn)",
        "let input_difference = v(inp) - v(inn)",
        "let top_common = (v(topp) + v(topn)) / 2",
        f"meas tran top_before find top_difference at={4 * PERIOD:.6g}",
        f"meas tran top_after find top_difference at={7 * PERIOD - 1e-9:.6g}",
        f"meas tran input_before find input_difference at={4 * PERIOD:.6g}",
        f"meas tran input_after find input_difference at={7 * PERIOD - 1e-9:.6g}",
        f"meas tran input_sampled find input_difference at={8 * PERIOD:.6g}",
    ]
    for clock in range(8, clocks):
        lines.append(f"meas tran top_{clock} find top_difference at={clock * PERIOD + SETTLE:.6g}")
    lines += [f"meas tran common_min min top_common from={8 * PERIOD + SETTLE:.6g} to={clocks * PERIOD - 0.2e-9:.6g}",
              f"meas tran common_max max top_common from={8 * PERIOD + SETTLE:.6g} to={clocks * PERIOD - 0.2e-9:.6g}",
              ".endc"]
    text = run_deck(setting, "fine_steps", "\n".join(lines))
    names = ["top_before", "top_after", "input_before", "input_after", "input_sampled", "common_min", "common_max"]
    names += [f"top_{clock}" for clock in range(8, clocks)]
    figures = read_figures(text, names)
    tops = [figures[f"top_{clock}"] for clock in range(8, clocks)]
    array = fine_array_from_tops(figures, tops)
    return array, (figures["common_min"], figures["common_max"])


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

def comparator_offset(setting, common_mode):
    """Threshold of inp - inn: a coarse staircase over +-10 mV, then a fine one around what it found."""
    coarse = comparator_threshold(setting, "comparator_coarse", common_mode, 0.0, 10e-3, 0.5e-3)
    return comparator_threshold(setting, "comparator_fine", common_mode, coarse, 0.5e-3, 0.05e-3)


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
        f"tran 50p {clocks * PERIOD:.6g}",
    ]
    for clock in range(len(staircase)):
        lines.append(f"meas tran decision_{clock} find v(decision) at={clock * PERIOD + PERIOD - 2e-9:.6g}")
    lines.append(".endc")
    text = run_deck(setting, name, "\n".join(lines))
    figures = read_figures(text, [f"decision_{clock}" for clock in range(len(staircase))])
    decisions = [figures[f"decision_{clock}"] > setting.vdd / 2 for clock in range(len(staircase))]
    rising = ramp_threshold(levels, decisions[:count])
    falling = ramp_threshold(levels[::-1], decisions[count:])
    return (rising + falling) / 2


def characterise(setting):
    """Every block run the model needs, in order, each feeding the next its operating point."""
    curve = amp_curve(setting)
    k, dac_errors = sampler_levels(setting)
    array, common = fine_steps(setting, curve.output_common_mode)
    offset = comparator_offset(setting, (common[0] + common[1]) / 2)
    return Model(curve.u, curve.a, k, dac_errors, array, offset), curve, common


# residue_amp at the fine sample, loaded by fine_dac

CLOCK7_CODE = {"bit2": 1, "offset8": 1, "slope6": 1}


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
    lines = [
        *supplies(), *bias(),
        f"vdiff input_diff 0 {pwl(difference)}",
        f"binp inp_source 0 v = {AMP_COMMON_MODE} + v(input_diff)/2",
        f"binn inn_source 0 v = {AMP_COMMON_MODE} - v(input_diff)/2",
        "rinp inp_source inp 100",
        "rinn inn_source inn 100",
        *logic_line("reset_top", reset_top),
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
        ".control",
        "save v(outp) v(outn)",
        f"tran 50p {clocks * PERIOD:.6g} 0 200p",
        "let output_difference = v(outp) - v(outn)",
    ]
    for index in range(len(points)):
        lines.append(f"meas tran point_{index} find output_difference at={(lead + 2 * index + 2) * PERIOD - 0.2e-9:.6g}")
    lines.append(".endc")
    text = run_deck(setting, "amp_fine_sample", "\n".join(lines))
    figures = read_figures(text, [f"point_{index}" for index in range(len(points))])
    return [figures[f"point_{index}"] for index in range(len(points))]
