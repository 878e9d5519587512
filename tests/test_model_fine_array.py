"""The model converts with the fine array's steps that its parameter file gives it: with bit3 at bit2's weight,
as the planted fault fine_bit3_undersized draws it, a ramp over one coarse code loses codes that it keeps with
the steps of the typical corner's block run."""

import re
from pathlib import Path

import pytest

from hawsegsar.model import CLOCK_2MSPS, bench_image, run

PARAMETERS = (Path(__file__).parent / "cases" / "model_tt.parameters").read_text()
RAMP = [512 + index / 4 for index in range(4, 4 * 63)]


def bit_step(text, bit):
    found = re.search(rf"^bit_step {bit} (\S+)$", text, re.M)
    assert found, f"the parameter file has no bit_step {bit}"
    return float(found.group(1))


def codes_seen(parameters, folder):
    done = run(bench_image(), folder, "ramp", parameters, CLOCK_2MSPS, seed=1, noise=False, levels=RAMP)
    return set(done.codes)


def test_block_run_steps_keep_every_code(tmp_path):
    assert codes_seen(PARAMETERS, tmp_path) == set(range(513, 575))


def test_bit3_at_bit2_weight_loses_codes(tmp_path):
    undersized = re.sub(r"^bit_step 3 \S+$", f"bit_step 3 {bit_step(PARAMETERS, 2):.9g}", PARAMETERS, flags=re.M)
    assert bit_step(undersized, 3) == pytest.approx(bit_step(PARAMETERS, 2))
    missing = set(range(513, 575)) - codes_seen(undersized, tmp_path)
    assert len(missing) >= 12
