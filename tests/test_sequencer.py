"""Icarus run of the sequencer testbench."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "sequencer.sv",
    ROOT / "tests" / "sequencer" / "analog_standin.sv",
    ROOT / "tests" / "sequencer" / "sequencer_tb.sv",
]


def test_sequencer(tmp_path):
    # a missing simulator is a failure, never a skip
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found on PATH"

    image = tmp_path / "sequencer_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log

    lines = log.splitlines()
    failures = [line for line in lines if line.startswith("FAIL") or "SEQUENCER FAIL" in line]
    assert not failures, "\n".join(failures)
    assert any(re.fullmatch(r"\d+ passed, 0 failed", line.strip()) for line in lines), log
    assert "SEQUENCER PASS" in (line.strip() for line in lines), log
