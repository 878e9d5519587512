"""The model bench that make compiles in Verilator gives the same calibration and codes as Icarus on the same
sources, with the noise on: DC levels after calibration at 2 MS/s, and a tone at 3 MS/s, whose clock edges fall
off whole nanoseconds."""

import shutil
import subprocess
from pathlib import Path

import pytest

from hawsegsar.model import CLOCK_2MSPS, CLOCK_3MSPS, SOURCES, bench_image, run

CASES = Path(__file__).parent / "cases"
LEVELS = [-3.3, 0.4, 7.9, 64.02, 255.5, 383.65, 511.97, 512.03, 700.2, 895.875, 1019.1, 1026.0]


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path_factory.mktemp("icarus") / "model_bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


class Vvp:
    """An Icarus image run through vvp, as model.run runs an executable."""

    def __init__(self, image, folder):
        self.wrapper = Path(folder) / "icarus_model_bench"
        self.wrapper.write_text(f"#!/bin/sh\nexec vvp -n {image} \"$@\"\n")
        self.wrapper.chmod(0o755)

    def __str__(self):
        return str(self.wrapper)


def both(icarus, folder, **settings):
    verilator = run(bench_image(), folder, "verilator", **settings)
    reference = run(Vvp(icarus, folder), folder, "icarus", **settings)
    return verilator, reference


def test_calibration_and_levels_agree(icarus, tmp_path):
    verilator, reference = both(icarus, tmp_path, parameters=(CASES / "model_tt.parameters").read_text(),
                                period=CLOCK_2MSPS, seed=7, levels=LEVELS)
    assert verilator.calibration == reference.calibration
    assert verilator.codes == reference.codes
    assert len(set(verilator.codes)) > 8


def test_tone_at_3msps_agrees(icarus, tmp_path):
    verilator, reference = both(icarus, tmp_path, parameters=(CASES / "model_tone_tt.parameters").read_text(),
                                period=CLOCK_3MSPS, seed=3, tone=(128, 63, 0.713))
    assert verilator.codes == reference.codes
    assert max(verilator.codes) - min(verilator.codes) > 900


def test_a_missing_image_fails(tmp_path):
    with pytest.raises(Exception, match="make model"):
        bench_image(tmp_path / "model_bench")
