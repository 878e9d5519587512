"""selfcal: code errors of the four segment-7 inputs and the fine top plates' common mode."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hawsegsar.measure import (SEGMENT7_INPUTS, code_errors, fine_phase_common_mode, max_abs_error,  # noqa: E402
                               parse_conversions, read_columns)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text(errors="replace")
    conversions = parse_conversions(log)
    if "selfcal calibration done" not in log:
        raise SystemExit("selfcal: the calibration never finished")
    for one in conversions:
        level = SEGMENT7_INPUTS.get(one["select"], float("nan"))
        print(f"input {level}: coarse {one['coarse']} segment {one['segment']} fine {one['fine']} code {one['code']}")
    errors = code_errors(conversions, SEGMENT7_INPUTS)
    print(f"max_error_lsb = {abs(max_abs_error(errors))}")
    print(f"rail_flag = {max(one['rail'] for one in conversions)}")

    times, topp, topn, follow, track, _, clock = read_columns(folder / "selfcal.dat", 6)
    least, greatest = fine_phase_common_mode(times, topp, topn, follow, track, clock, vdd / 2)
    print(f"fine_cm_min_v = {least:.4f}")
    print(f"fine_cm_max_v = {greatest:.4f}")


if __name__ == "__main__":
    main()
