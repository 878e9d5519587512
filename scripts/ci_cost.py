"""Minutes that each bench of a signoff run took, summed over its corners and samples.

Every run of a bench is one single-threaded ngspice or Python process in a folder of its own, so the span
from the folder's first file to its last write is that run's time. On a machine that runs as many at once as it
has cores, that time is close to the run's CPU time."""

import argparse
import sys
from pathlib import Path


class CostError(Exception):
    """The run folders can't give a time."""


def run_minutes(folder):
    """Span of one run folder's file times, in minutes."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise CostError(f"{folder} holds fewer than two files, so it has no span")
    return (max(times) - min(times)) / 60


def bench_minutes(spec_folder):
    """{bench: (runs, minutes)} for every bench folder under a signoff run's spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise CostError(f"no such folder: {spec_folder}")
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [run for run in bench.iterdir() if run.is_dir()]
        if not runs:
            raise CostError(f"{bench} holds no run")
        found[bench.name] = (len(runs), sum(run_minutes(run) for run in runs))
    if not found:
        raise CostError(f"{spec_folder} holds no bench")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, such as build/signoff/hawsegsar/spec")
    arguments = parser.parse_args()
    total = 0.0
    print("| Bench | Runs | Minutes |\n|---|---|---|")
    try:
        for folder in arguments.spec:
            for bench, (runs, minutes) in bench_minutes(folder).items():
                print(f"| {bench} | {runs} | {minutes:.1f} |")
                total += minutes
    except CostError as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"| every bench | | {total:.1f} |")


if __name__ == "__main__":
    main()
