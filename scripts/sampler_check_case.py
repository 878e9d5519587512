"""Gathers the sampler check records of segment7 runs at tt, ss_cold and ff_hot into tests/cases/sampler_check.json."""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def gather(folders):
    """{corner: record} from one signoff output folder per corner, each holding spec/segment7/CORNER."""
    cases = {}
    for corner, folder in zip(CORNERS, folders):
        path = Path(folder) / "spec" / "segment7" / corner / "sampler_check.json"
        if not path.is_file():
            raise SystemExit(f"no sampler check record at {path}")
        record = json.loads(path.read_text())
        if record.get("corner") != corner:
            raise SystemExit(f"{path} is a record of {record.get('corner')!r}, not {corner}")
        cases[corner] = record
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs=3, help="the --out folders of the tt, ss_cold and ff_hot runs, in order")
    parser.add_argument("--out", default=Path(__file__).resolve().parents[1] / "tests" / "cases" / "sampler_check.json")
    arguments = parser.parse_args()
    Path(arguments.out).write_text(json.dumps(gather(arguments.folders), indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
