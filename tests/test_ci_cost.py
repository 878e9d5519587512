"""Known answers of the CI-cost reading."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from ci_cost import CostError, bench_minutes, run_minutes  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, time in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text(name)
        os.utime(path, (time, time))


def test_run_span_known_answer(tmp_path):
    make_run(tmp_path / "run", 1000.0, 1000.0 + 90.0)
    assert run_minutes(tmp_path / "run") == pytest.approx(1.5)


def test_bench_sums_its_runs_in_either_order(tmp_path):
    make_run(tmp_path / "selfcal" / "tt", 0.0, 600.0)
    make_run(tmp_path / "selfcal" / "ss_cold", 0.0, 120.0)
    make_run(tmp_path / "amp_curve" / "tt", 50.0, 56.0)
    found = bench_minutes(tmp_path)
    assert found["selfcal"] == (2, pytest.approx(12.0))
    assert found["amp_curve"] == (1, pytest.approx(0.1))


def test_missing_or_empty_folders_fail(tmp_path):
    with pytest.raises(CostError):
        bench_minutes(tmp_path / "absent")
    with pytest.raises(CostError):
        bench_minutes(tmp_path)
    (tmp_path / "selfcal" / "tt").mkdir(parents=True)
    (tmp_path / "selfcal" / "tt" / "run.sp").write_text("")
    with pytest.raises(CostError):
        bench_minutes(tmp_path)
