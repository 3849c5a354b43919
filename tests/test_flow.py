"""Flow report reading tests"""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def write_report(folder, lines):
    path = folder / "report.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_route(folder, counted, listed):
    logs = folder / "logs" / run_flow.SUBDIR
    reports = folder / "reports" / run_flow.SUBDIR
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    entry = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)


# corner slacks
def test_slacks_read_per_corner(tmp_path):
    report = write_report(tmp_path, [
        "[INFO RCX-0443] 46 nets finished",
        "corner slow setup_slack_ns 19.6249 hold_slack_ns 0.3711",
        "corner fast setup_slack_ns 19.8486 hold_slack_ns 0.0889",
    ])
    assert run_flow.read_corner_slacks(report) == {"slow": (19.6249, 0.3711), "fast": (19.8486, 0.0889)}


@pytest.mark.parametrize("slow, fast, expected", [
    ((1.5, 0.2), (3.0, 0.4), (1.5, 0.2)),
    ((3.0, 0.4), (1.5, 0.2), (1.5, 0.2)),
    ((-2.0, 0.4), (1.5, -0.3), (-2.0, -0.3)),
    ((1.5, -0.3), (-2.0, 0.4), (-2.0, -0.3)),
])
def test_worst_slack_over_corners(slow, fast, expected):
    assert run_flow.worst_slacks({"slow": slow, "fast": fast}) == expected


def test_missing_corner_fails(tmp_path):
    report = write_report(tmp_path, ["corner slow setup_slack_ns 19.6249 hold_slack_ns 0.3711"])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slacks(report)


def test_unconstrained_slack_fails(tmp_path):
    report = write_report(tmp_path, [
        "corner slow setup_slack_ns 1e+30 hold_slack_ns 0.3711",
        "corner fast setup_slack_ns 19.8486 hold_slack_ns 0.0889",
    ])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slacks(report)


def test_garbled_slack_fails(tmp_path):
    report = write_report(tmp_path, [
        "corner slow setup_slack_ns INF hold_slack_ns 0.3711",
        "corner fast setup_slack_ns 19.8486 hold_slack_ns 0.0889",
    ])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slacks(report)


def test_unreadable_slack_fails(tmp_path):
    report = write_report(tmp_path, [
        "corner slow setup_slack_ns 19.62.49 hold_slack_ns 0.3711",
        "corner fast setup_slack_ns 19.8486 hold_slack_ns 0.0889",
    ])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_corner_slacks(report)


# antenna count
def test_antenna_count_read(tmp_path):
    report = write_report(tmp_path, ["[INFO ANT-0002] Found 3 net violations.", "antenna_nets 3"])
    assert run_flow.read_antenna_nets(report) == 3


def test_missing_antenna_count_fails(tmp_path):
    report = write_report(tmp_path, ["[INFO ANT-0002] Found 0 net violations."])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_antenna_nets(report)


# routing violations
def test_route_violations_read(tmp_path):
    write_route(tmp_path, 2, 2)
    assert run_flow.read_route_violations(tmp_path) == 2


def test_route_count_mismatch_fails(tmp_path):
    write_route(tmp_path, 0, 1)
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(tmp_path)


def test_missing_route_report_fails(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "reports" / run_flow.SUBDIR / "5_route_drc.rpt").unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(tmp_path)


def test_missing_route_metric_fails(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "logs" / run_flow.SUBDIR / "5_2_route.json").write_text("{}")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(tmp_path)


# worst hold path
def test_hold_paths_read_per_corner(tmp_path):
    report = write_report(tmp_path, [
        "corner slow setup_slack_ns 19.6269 hold_slack_ns 0.7506",
        "corner slow hold_path freeze count[0]$_DFF_PN0_/D",
        "corner fast setup_slack_ns 19.8479 hold_slack_ns 0.2576",
        "corner fast hold_path sel[1] count[1]$_DFF_PN0_/D",
    ])
    assert run_flow.read_hold_paths(report) == {
        "slow": ("freeze", "count[0]$_DFF_PN0_/D"),
        "fast": ("sel[1]", "count[1]$_DFF_PN0_/D"),
    }


@pytest.mark.parametrize("slow, fast, expected", [
    ((0.5, 0.4), (2.0, 0.2), "fast"),
    ((2.0, 0.2), (0.5, 0.4), "slow"),
])
def test_worst_hold_corner(slow, fast, expected):
    assert run_flow.worst_hold_corner({"slow": slow, "fast": fast}) == expected


def test_missing_hold_path_fails(tmp_path):
    report = write_report(tmp_path, [
        "corner slow hold_path freeze count[0]$_DFF_PN0_/D",
        "corner fast setup_slack_ns 19.8479 hold_slack_ns 0.2576",
    ])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_hold_paths(report)


def test_garbled_hold_path_fails(tmp_path):
    report = write_report(tmp_path, [
        "corner slow hold_path freeze count[0]$_DFF_PN0_/D",
        "corner fast hold_path freeze",
    ])
    with pytest.raises(run_flow.FlowError):
        run_flow.read_hold_paths(report)
