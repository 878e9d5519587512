"""Figures that the model's block runs compute, and the model's own run files."""

import math

import pytest

from hawsegsar import blockruns
from hawsegsar.blockruns import BlockRunError, Setting, block_seed, integrate_below, run_deck, timing_from_delays
from hawsegsar.model import ModelRunError, loads_text, read_calibration, read_codes
from hawsegsar.model import Calibration


# comparator timing

def test_timing_known_answer():
    # 1 mV clocks first, then 10 mV: tau = (3 ns - 2 ns) / ln 10
    delays = [3.0e-9, 2.9e-9, 2.8e-9, 2.7e-9, 2.0e-9, 1.9e-9, 1.8e-9, 1.7e-9]
    decide, regeneration = timing_from_delays(delays, 31.25e-9)
    assert decide == pytest.approx(3.0e-9)
    assert regeneration == pytest.approx(1.0e-9 / math.log(10))


def test_timing_takes_the_slowest_in_either_order():
    delays = [2.7e-9, 2.8e-9, 2.9e-9, 3.0e-9, 1.7e-9, 1.8e-9, 1.9e-9, 2.0e-9]
    assert timing_from_delays(delays, 31.25e-9)[0] == pytest.approx(3.0e-9)
    assert timing_from_delays(list(reversed(delays[:4])) + delays[4:], 31.25e-9)[0] == pytest.approx(3.0e-9)


def test_timing_that_cannot_be_read_fails():
    with pytest.raises(BlockRunError):
        timing_from_delays([20e-9] + [2e-9] * 7, 31.25e-9)
    with pytest.raises(BlockRunError):
        timing_from_delays([1e-9] * 4 + [2e-9] * 4, 31.25e-9)
    with pytest.raises(BlockRunError):
        timing_from_delays([], 31.25e-9)


# noise integral

def test_integral_of_a_flat_density():
    frequency = [1e3, 1e6, 1e9, 1e10]
    assert integrate_below(frequency, [4.0] * 4, 5e8) == pytest.approx(4.0 * (5e8 - 1e3))


def test_integral_outside_the_sweep_fails():
    with pytest.raises(BlockRunError):
        integrate_below([1e3, 1e6], [1.0, 1.0], 1e9)


# model run files

def test_codes_read_back(tmp_path):
    path = tmp_path / "codes"
    path.write_text("0\n512\n1023\n")
    assert read_codes(path, 3) == [0, 512, 1023]


@pytest.mark.parametrize("text", ["0\n512\n", "0\n512\n1024\n", "0\nx\n3\n", ""])
def test_short_or_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes"
    path.write_text(text)
    with pytest.raises(ModelRunError):
        read_codes(path, 3)


def calibration_text(rail="0"):
    lines = [f"offset {s} {250 + s}" for s in range(8)] + [f"slope {s} {s - 4}" for s in range(8)]
    return "\n".join(lines + [f"rail {rail}"]) + "\n"


def test_calibration_read_back(tmp_path):
    path = tmp_path / "calibration"
    path.write_text(calibration_text())
    found = read_calibration(path, True)
    assert found.offsets == [250 + s for s in range(8)]
    assert found.slopes == [s - 4 for s in range(8)]
    assert found.rail == 0


@pytest.mark.parametrize("text", [calibration_text().replace("slope 7 3\n", ""), calibration_text("2"),
                                  calibration_text() + "extra line\n"])
def test_incomplete_or_garbled_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration"
    path.write_text(text)
    with pytest.raises(ModelRunError):
        read_calibration(path, True)


def test_register_writes():
    text = loads_text(Calibration([256] * 7 + [300], [0] * 7 + [-3], 0))
    words = text.split()
    assert words[7] == f"{7 << 9 | 300:04x}"
    assert words[15] == f"{15 << 9 | (-3 & 0x3f):04x}"
    assert words[-1] == "3fff" and len(words) == 17


def test_block_runs_need_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BlockRunError):
        blockruns.setting_from_environment()


# mismatch seeds

def test_each_block_of_a_sample_draws_its_own_seed():
    seeds = {block_seed(sample, block) for sample in range(1, 31) for block in ("core", "sampler", "fine_dac")}
    assert len(seeds) == 90
    assert block_seed(2, "sampler") != block_seed(2, "core")


def test_unknown_block_or_seed_fails():
    with pytest.raises(BlockRunError):
        block_seed(1, "comparator")
    with pytest.raises(BlockRunError):
        block_seed(0, "core")


def test_block_seed_comes_before_the_header(tmp_path):
    # ngspice keeps the first seed it reads, so the deck must name the block's before the corner's header
    setting = Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, "tt", seed=5)
    with pytest.raises(BlockRunError):
        run_deck(setting, "seeded", "* nothing to run", "sampler")
    lines = (tmp_path / "seeded.sp").read_text().splitlines()
    assert lines[1] == f".option seed={block_seed(5, 'sampler')}"
    assert lines[2].startswith(".include") and "header.spice" in lines[2]
    with pytest.raises(BlockRunError):
        run_deck(setting, "whole", "* nothing to run")
    assert ".option seed" not in (tmp_path / "whole.sp").read_text()


# retries of a transient that stops with 'Timestep too small'

def fake_runs(monkeypatch, passing_step):
    tried = []

    def once(setting, name, body, block):
        step = blockruns._MAX_STEP.search(body)[2]
        tried.append((name, step))
        if step != passing_step:
            raise BlockRunError(f"{name}: ngspice reported 'Timestep too small'")
        return "done"

    monkeypatch.setattr(blockruns, "_run_once", once)
    return tried


def test_timestep_retries_halve_then_quarter(monkeypatch):
    tried = fake_runs(monkeypatch, "0.25n")
    assert run_deck(None, "deck", "tran 50p 1u 0 1n\n") == "done"
    assert tried == [("deck", "1n"), ("deck_finer", "0.5n"), ("deck_finest", "0.25n")]


def test_timestep_failing_at_every_step_fails(monkeypatch):
    tried = fake_runs(monkeypatch, "none")
    with pytest.raises(BlockRunError, match="deck_finest"):
        run_deck(None, "deck", "tran 50p 1u 0 1n\n")
    assert len(tried) == 3


def test_other_trouble_is_not_retried(monkeypatch):
    def once(setting, name, body, block):
        raise BlockRunError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(blockruns, "_run_once", once)
    with pytest.raises(BlockRunError, match="exited"):
        run_deck(None, "deck", "tran 50p 1u 0 1n\n")
