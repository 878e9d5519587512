"""sequencer: the self-checking sequencer testbench on the model, and the reset test with unknown inputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.parameters"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
TESTBENCHES = {
    "sequencer_tb": ([SEQUENCER, ROOT / "model" / "analog_model.sv", ROOT / "tests" / "sequencer" / "sequencer_tb.sv"],
                     "failures"),
    "reset_tb": ([SEQUENCER, ROOT / "tests" / "sequencer" / "reset_tb.sv"], "reset_unknown_outputs"),
}
TIMEOUT = 120

_FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


class BenchError(Exception):
    """A testbench could not be built or run, or its figure can't be read."""


def run_testbench(name, folder):
    """Builds and runs one testbench in folder; returns its figure and its log."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    sources, figure = TESTBENCHES[name]
    folder = Path(folder)
    image = folder / f"{name}.vvp"

    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                               capture_output=True, text=True, timeout=TIMEOUT)
        if build.returncode != 0:
            raise BenchError(f"{name}: iverilog failed:\n{build.stdout}{build.stderr}")
        done = subprocess.run(["vvp", "-n", str(image), f"+parameters={PARAMETERS}"], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ran longer than {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {done.returncode}:\n{log[-3000:]}")

    values = re.findall(rf"^{figure} = (\d+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one line '{figure} = N', found {len(values)}:\n{log[-3000:]}")
    return int(values[0]), log


def report_lines(log):
    """The testbench's own lines, without its figures and the simulator's notes."""
    return [line for line in log.splitlines()
            if line.strip() and not _FIGURE_LINE.match(line) and "$finish called" not in line]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (_, figure) in TESTBENCHES.items():
        figures[figure], log = run_testbench(name, folder)
        print("\n".join(report_lines(log)))

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer failed: {error}", file=sys.stderr)
        sys.exit(1)
