"""selfcal's masks against every path that its inputs can take, on the model at tt with a forced coarse offset."""

import json
import re
from pathlib import Path

import pytest

from hawsegsar.measure import SEGMENT7_INPUTS, ideal_code
from hawsegsar.model import CLOCK_2MSPS, bench_image, run

CASES = Path(__file__).parent / "cases"
DIRECTED = json.loads((CASES / "selfcal_paths.json").read_text())
LIMIT_LSB = 1.5


@pytest.fixture(scope="module")
def image():
    return bench_image()


def masks_of_the_tester():
    """The masks that the whole-converter tester writes before it calibrates."""
    text = (Path(__file__).resolve().parents[1] / "benches" / "cosim" / "endpoint_tester.sv").read_text()
    found = {name: re.search(rf"parameter logic \[7:0\] {name}_MASK = 8'h([0-9a-f]{{2}})", text)
             for name in ("SLOPE", "OFFSET")}
    assert all(found.values()), "endpoint_tester.sv no longer sets both masks"
    return {"slope": found["SLOPE"].group(1), "offset": found["OFFSET"].group(1)}


def convert(image, folder, masks, offset):
    base = (CASES / "model_tt.parameters").read_text()
    parameters, count = re.subn(r"^comparator_offset_coarse .*$", f"comparator_offset_coarse {offset:.9g}", base,
                                flags=re.M)
    assert count == 1
    loads = f"{16 << 9 | int(masks['slope'], 16):04x}\n{17 << 9 | int(masks['offset'], 16):04x}\n3fff\n"
    done = run(image, folder, "selfcal_paths", parameters, CLOCK_2MSPS, seed=1, noise=False,
               levels=DIRECTED["inputs"], loads=loads)
    return [code - ideal_code(level) for code, level in zip(done.codes, DIRECTED["inputs"])]


def test_case_inputs_are_the_benches():
    assert DIRECTED["inputs"] == list(SEGMENT7_INPUTS.values())
    assert DIRECTED["masks"] == masks_of_the_tester()


@pytest.mark.parametrize("case", DIRECTED["cases"], ids=lambda case: case["name"])
def test_every_path_converts_within_the_row(image, tmp_path, case):
    errors = convert(image, tmp_path, DIRECTED["masks"], case["comparator_offset_coarse_v"])
    assert max(map(abs, errors)) <= LIMIT_LSB, errors


def test_calibrating_segments_4_6_7_alone_misses_the_coarse6_path(image, tmp_path):
    # the case the masks are widened for: it must still show as a miss, or the cases no longer reach coarse 6
    positive = next(case for case in DIRECTED["cases"] if case["comparator_offset_coarse_v"] > 0)
    errors = convert(image, tmp_path, DIRECTED["partial_masks"], positive["comparator_offset_coarse_v"])
    assert max(map(abs, errors)) > LIMIT_LSB, errors
