"""flow: the sequencer through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "scripts" / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING = FLOW_DIR / "timing.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
FLOW_MINUTES = 35
TIMING_MINUTES = 3


class FlowError(Exception):
    pass


# The command gets its own process group, so a time-out or a stop also ends the tools that make started.
def run(command, log, env, minutes):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=log.parent, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran past {minutes} minutes, see {log}")
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
    if returncode:
        raise FlowError(f"{Path(command[0]).name} exited with {returncode}, see {log}")
    return log.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the route log")
    return int(found[-1])


def route_violations(folder):
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    for path in (route_log, drc_report, antenna_report):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    text = route_log.read_text(errors="replace")

    # routing DRC, from the router's last pass and its report
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    listed = drc_report.read_text(errors="replace").count("violation type:")
    if listed != drc:
        raise FlowError(f"the route log counts {drc} DRC violations and {drc_report.name} lists {listed}")

    # antennas, from the last check after routing
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")

    # unrouted nets, each named by route_check.tcl
    routed = re.findall(r"^Design is routed: ([01])$", text, re.MULTILINE)
    if not routed:
        raise FlowError("route_check.tcl left no result in the route log")
    unrouted = len(re.findall(r"\[WARNING ODB-0232\] Net .* is not routed\.", text))
    if (routed[-1] == "1") != (unrouted == 0):
        raise FlowError(f"the route log says routed = {routed[-1]} but names {unrouted} unrouted nets")

    return drc + antenna + unrouted


def flow_settings(make, env, folder):
    text = run(make + ["print-CORNERS", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
               folder / "settings.log", env, 1)
    settings = dict(re.findall(r"^(\w+): (.*)$", text, re.MULTILINE))
    corners = settings.get("CORNERS", "").split()
    if not corners:
        raise FlowError("config.mk names no CORNERS")
    libraries = {}
    for corner in corners:
        files = settings.get(f"{corner.upper()}_LIB_FILES", "").split()
        if not files or not all(Path(name).is_file() for name in files):
            raise FlowError(f"no Liberty files for the {corner} corner: {files}")
        libraries[corner] = files
    return libraries


def corner_slacks(folder, corner, files, env):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    openroad = shutil.which("openroad")
    env = dict(env, TIMING_LIBS=" ".join(files), TIMING_ODB=str(odb), TIMING_SPEF=str(spef), TIMING_SDC=str(SDC))
    text = run([openroad, "-no_init", "-no_splash", "-exit", str(TIMING)], folder / f"timing_{corner}.log",
               env, TIMING_MINUTES)
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing_{corner}.log has {len(found)} lines of {name}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} at the {corner} corner is {found[0]}: nothing was timed")
        slacks[name] = value
    return slacks


def worst(slacks):
    """The least setup and the least hold slack over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(s["setup_slack_ns"] for s in slacks), min(s["hold_slack_ns"] for s in slacks)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the PATH")

    # Yosys's abc hangs on a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(folder), NUM_CORES="2", TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    libraries = flow_settings(make, env, folder)

    # a fresh run
    for part in ("objects", "logs", "reports", "results"):
        shutil.rmtree(folder / part / PLATFORM / DESIGN, ignore_errors=True)
    run(make, folder / "flow.log", env, FLOW_MINUTES)

    violations = route_violations(folder)
    slacks = [corner_slacks(folder, corner, files, env) for corner, files in libraries.items()]

    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
