"""The flow bench's reading of the router's logs and the corners' slacks."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0002] Found {antenna} net violations.
{unrouted}Design is routed: {routed}
"""


def flow_folder(tmp_path, drc=0, listed=0, antenna=0, unrouted=0, routed=None):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    names = "".join(f"[WARNING ODB-0232] Net n{index} is not routed.\n" for index in range(unrouted))
    state = routed if routed is not None else ("1" if unrouted == 0 else "0")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, antenna=antenna, unrouted=names, routed=state))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n" * listed)
    (reports / "drt_antennas.log").write_text("")
    return tmp_path


def test_clean_route_counts_zero(tmp_path):
    assert flow.route_violations(flow_folder(tmp_path)) == 0


def test_every_kind_of_violation_counts_once(tmp_path):
    # the last pass of each check is the one read
    assert flow.route_violations(flow_folder(tmp_path, drc=2, listed=2, antenna=1, unrouted=3)) == 6


def test_disagreeing_logs_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(flow_folder(tmp_path, drc=2, listed=1))


def test_unrouted_count_must_agree_with_the_hook(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(flow_folder(tmp_path, unrouted=2, routed="1"))


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "reports" / flow.PLATFORM / flow.DESIGN / "base" / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(folder)


def test_garbled_route_log_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "logs" / flow.PLATFORM / flow.DESIGN / "base" / "5_2_route.log").write_text("routing finished\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(folder)


def test_worst_slack_in_either_order():
    slow = {"setup_slack_ns": 2.5, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 6.0, "hold_slack_ns": -0.1}
    assert flow.worst([slow, fast]) == (2.5, -0.1)
    assert flow.worst([fast, slow]) == (2.5, -0.1)
    with pytest.raises(flow.FlowError):
        flow.worst([])
