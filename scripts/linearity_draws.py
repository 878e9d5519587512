"""The distributions of INL and DNL over the capacitor draws of a model_linearity run: mean, sigma and worst of each
corner, where each sample's worst falls and its parts, and how many samples hold the limits and a fifth inside them.

    python3 scripts/linearity_draws.py OUT [--plot PNG]
        (OUT: the --out folder of signoff sim ... model_linearity --samples N)
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.blockruns import BlockRunError, read_figures  # noqa: E402

# the specification's limits, and the same with a fifth of each to spare
LIMITS = {"limit": (1.0, -0.9), "a fifth inside": (0.8, -0.72)}
COARSE_CODES = 64
SEGMENT_CODES = 8
MSB = 512

_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class DrawError(Exception):
    """A sample's output is missing or can't be read."""


@dataclass(frozen=True)
class Draw:
    corner: str
    sample: int
    inl: float            # INL of largest magnitude, with its sign
    inl_code: int         # the transition where it falls
    dnl: float            # most negative DNL
    dnl_code: int         # the code whose width it is
    directed_inl: float   # largest INL magnitude of the directed cases
    directed_dnl: float   # most negative DNL of the directed cases
    inl_parts: tuple      # (coarse level, segment, inside the segment) parts of the worst INL
    part_squares: tuple   # sums of the squares of each part over the sample's transitions
    transitions: int


def transition_cause(code):
    """What sets transition T[code] (between codes code - 1 and code)."""
    if code == MSB:
        return "MSB step"
    if code % COARSE_CODES == 0:
        return "another coarse level"
    if code % SEGMENT_CODES == 0:
        return "segment boundary"
    return "inside a segment"


def width_cause(code):
    """What sets the width of code, between its two transitions: the rarer of the two's causes."""
    order = ("MSB step", "another coarse level", "segment boundary", "inside a segment")
    return min(transition_cause(code), transition_cause(code + 1), key=order.index)


def inl_parts(rows):
    """{code: (coarse, segment, local)} of each transition's INL.

    The coarse part is the mean INL of the transitions of the coarse code (T[64c] to T[64c + 63]), the segment part
    the mean of the segment's transitions less that, and the local part what is left at the transition itself.
    """
    groups = {"coarse": {}, "segment": {}}
    for code, inl, _ in rows:
        groups["coarse"].setdefault(code // COARSE_CODES, []).append(inl)
        groups["segment"].setdefault(code // SEGMENT_CODES, []).append(inl)
    means = {kind: {key: sum(values) / len(values) for key, values in found.items()} for kind, found in groups.items()}
    parts = {}
    for code, inl, _ in rows:
        coarse = means["coarse"][code // COARSE_CODES]
        segment = means["segment"][code // SEGMENT_CODES]
        parts[code] = (coarse, segment - coarse, inl - segment)
    return parts


def read_linearity(path):
    """(code, inl, dnl) rows of a linearity.dat, codes 1 to 1022 in order."""
    rows = []
    try:
        for line in Path(path).read_text().splitlines():
            code, inl, dnl = line.split()
            rows.append((int(code), float(inl), float(dnl)))
    except (OSError, ValueError) as error:
        raise DrawError(f"{path}: {error}") from None
    if [code for code, _, _ in rows] != list(range(1, 1023)):
        raise DrawError(f"{path} does not hold codes 1 to 1022 in order")
    if not all(math.isfinite(value) for _, inl, dnl in rows for value in (inl, dnl)):
        raise DrawError(f"{path} holds a value that is not finite")
    return rows


def read_draw(folder):
    """One sample's figures from its run folder."""
    folder = Path(folder)
    named = _FOLDER.match(folder.name)
    if not named:
        raise DrawError(f"{folder} is not a sample's folder")
    names = ["inl_lsb", "dnl_min_lsb", "directed_inl_lsb", "directed_dnl_min_lsb"]
    try:
        figures = read_figures((folder / "command.log").read_text(), names)
    except (OSError, BlockRunError) as error:
        raise DrawError(f"{folder}: {error}: the sample's run failed") from None
    rows = read_linearity(folder / "linearity.dat")
    code, inl, _ = max(rows, key=lambda row: abs(row[1]))
    low_code, _, dnl = min(rows, key=lambda row: row[2])
    if abs(figures["inl_lsb"] - abs(inl)) > 1e-3 or abs(figures["dnl_min_lsb"] - dnl) > 1e-3:
        raise DrawError(f"{folder}: linearity.dat and command.log disagree")
    parts = inl_parts(rows)
    squares = tuple(sum(part[index] ** 2 for part in parts.values()) for index in range(3))
    return Draw(named.group(1), int(named.group(2)), inl, code, dnl, low_code, figures["directed_inl_lsb"],
                figures["directed_dnl_min_lsb"], parts[code], squares, len(parts))


def read_draws(out):
    folders = sorted(Path(out).glob("spec/model_linearity/*_sample_*"))
    if not folders:
        raise DrawError(f"{out} holds no model_linearity sample")
    return [read_draw(folder) for folder in folders]


def statistics(values):
    """(mean, sigma) with the sample's sigma (n - 1)."""
    if len(values) < 2:
        raise DrawError("a distribution needs two samples or more")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(draws):
    """{corner: {...}} of the distributions."""
    found = {}
    for corner in sorted({draw.corner for draw in draws}):
        mine = [draw for draw in draws if draw.corner == corner]
        inl = [abs(draw.inl) for draw in mine]
        dnl = [draw.dnl for draw in mine]
        worst_inl = max(mine, key=lambda draw: abs(draw.inl))
        worst_dnl = min(mine, key=lambda draw: draw.dnl)
        causes = {"INL": {}, "DNL": {}}
        for draw in mine:
            for kind, cause in (("INL", transition_cause(draw.inl_code)), ("DNL", width_cause(draw.dnl_code))):
                causes[kind][cause] = causes[kind].get(cause, 0) + 1
        found[corner] = {
            "samples": len(mine),
            "inl": (*statistics(inl), worst_inl),
            "dnl": (*statistics(dnl), worst_dnl),
            "inside": {name: sum(1 for draw in mine if abs(draw.inl) <= inl_limit and draw.dnl >= dnl_limit)
                       for name, (inl_limit, dnl_limit) in LIMITS.items()},
            "causes": causes,
            "directed": (max(draw.directed_inl for draw in mine), min(draw.directed_dnl for draw in mine)),
            "part_rms": tuple(math.sqrt(sum(draw.part_squares[index] for draw in mine)
                                        / sum(draw.transitions for draw in mine)) for index in range(3)),
            "worst_parts": tuple(sum(abs(draw.inl_parts[index]) for draw in mine) / len(mine) for index in range(3)),
        }
    return found


def report(found):
    lines = []
    for corner, one in found.items():
        inl_mean, inl_sigma, inl_worst = one["inl"]
        dnl_mean, dnl_sigma, dnl_worst = one["dnl"]
        lines += [
            f"{corner}, {one['samples']} samples",
            f"  INL magnitude: mean {inl_mean:.3f}, sigma {inl_sigma:.3f}, worst {inl_worst.inl:+.3f} LSB "
            f"(sample {inl_worst.sample}, T[{inl_worst.inl_code}], {transition_cause(inl_worst.inl_code)}; coarse level "
            "{:+.3f}, segment {:+.3f}, inside the segment {:+.3f})".format(*inl_worst.inl_parts),
            f"  DNL most negative: mean {dnl_mean:.3f}, sigma {dnl_sigma:.3f}, worst {dnl_worst.dnl:+.3f} LSB "
            f"(sample {dnl_worst.sample}, code {dnl_worst.dnl_code}, {width_cause(dnl_worst.dnl_code)})",
        ]
        for name, (inl_limit, dnl_limit) in LIMITS.items():
            lines.append(f"  inside +-{inl_limit} / {dnl_limit} LSB: {one['inside'][name]} of {one['samples']}")
        for kind in ("INL", "DNL"):
            lines.append(f"  where each sample's worst {kind} falls: " + ", ".join(
                f"{cause} {count}" for cause, count in sorted(one["causes"][kind].items(), key=lambda item: -item[1])))
        lines.append("  INL in parts, rms over every transition: coarse level {:.3f}, segment {:.3f}, inside the "
                     "segment {:.3f} LSB".format(*one["part_rms"]))
        lines.append("  the same at each sample's worst INL, mean magnitude: coarse level {:.3f}, segment {:.3f}, inside "
                     "the segment {:.3f} LSB".format(*one["worst_parts"]))
        directed_inl, directed_dnl = one["directed"]
        lines.append(f"  directed cases, worst of the samples: INL {directed_inl:.3f}, DNL {directed_dnl:+.3f} LSB")
    return "\n".join(lines)


def plot(draws, path):
    """Histograms of each sample's worst INL magnitude and most negative DNL, a corner to a colour."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (inl_axes, dnl_axes) = plt.subplots(1, 2, figsize=(8, 3))
    corners = sorted({draw.corner for draw in draws})
    for corner, colour in zip(corners, ("tab:blue", "tab:orange", "tab:green")):
        mine = [draw for draw in draws if draw.corner == corner]
        label = f"{corner} ({len(mine)} draws)"
        inl_axes.hist([abs(draw.inl) for draw in mine], bins=[index / 32 for index in range(33)], alpha=0.6,
                      color=colour, label=label)
        dnl_axes.hist([draw.dnl for draw in mine], bins=[-1 + index / 32 for index in range(33)], alpha=0.6,
                      color=colour, label=label)
    for axes, (limit, fifth) in ((inl_axes, (1.0, 0.8)), (dnl_axes, (-0.9, -0.72))):
        axes.axvline(limit, color="tab:red", linewidth=1)
        axes.axvline(fifth, color="tab:red", linewidth=1, linestyle="--")
    inl_axes.set(xlabel="worst |INL| of a draw (LSB)", ylabel="draws")
    dnl_axes.set(xlabel="most negative DNL of a draw (LSB)")
    inl_axes.legend(fontsize=8)
    figure.suptitle("Model after calibration: limit (solid) and a fifth inside it (dashed)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("out", help="the --out folder of the signoff sim run")
    parser.add_argument("--plot", type=Path, help="draw the histograms of the worst figures into this PNG")
    arguments = parser.parse_args()
    try:
        draws = read_draws(arguments.out)
        print(report(summary(draws)))
    except DrawError as error:
        print(f"linearity_draws: {error}", file=sys.stderr)
        return 1
    if arguments.plot:
        plot(draws, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
