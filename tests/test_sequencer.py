"""Icarus runs of the sequencer testbench on the model and of the reset test."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the bench is a script, not a package module
_spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


@pytest.mark.parametrize("name", ["sequencer_tb", "reset_tb"])
def test_testbench(name, tmp_path):
    # a missing simulator raises BenchError, so it fails rather than skips
    value, log = bench.run_testbench(name, tmp_path)
    assert value == 0, "\n".join(bench.report_lines(log))
