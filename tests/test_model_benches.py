"""Figures that the model's benches work out from a linearity result, and their scans."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_linearity", ROOT / "benches" / "model_linearity.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def with_inl(values):
    inl = [0.0] * 1023
    for code, value in values.items():
        inl[code - 1] = value
    return SimpleNamespace(inl=inl)


def test_segment_errors_known_answer():
    # 0.3 LSB at the start of code 512's segment, -0.2 at the next start: the change across is 0.5 LSB
    start, gain = bench.segment_errors(with_inl({512: 0.3, 520: -0.2}))
    assert start == pytest.approx(0.3)
    assert gain == pytest.approx(0.5)


def test_segment_errors_pick_the_worst_in_either_order():
    assert bench.segment_errors(with_inl({64: -0.4, 128: 0.2}))[0] == pytest.approx(0.4)
    assert bench.segment_errors(with_inl({64: 0.2, 128: -0.4}))[0] == pytest.approx(0.4)


def test_segment_errors_ignore_codes_inside_a_segment():
    assert bench.segment_errors(with_inl({515: 0.9})) == (0.0, 0.0)


def test_segment_errors_need_every_code():
    with pytest.raises(IndexError):
        bench.segment_errors(SimpleNamespace(inl=[0.0] * 100))


def test_scan_is_dense_at_every_boundary():
    levels = bench.scan_levels()
    assert levels[0] == bench.SPAN[0] and levels[-1] < bench.SPAN[1]
    steps = {round(later - earlier, 6) for earlier, later in zip(levels, levels[1:])}
    assert steps == {round(bench.DENSE_STEP, 6), round(bench.SPARSE_STEP, 6)}
    # within half an LSB of 512 the step is the dense one
    near = [level for level in levels if 511.5 <= level <= 512.5]
    assert len(near) == pytest.approx(1 / bench.DENSE_STEP, abs=1)
