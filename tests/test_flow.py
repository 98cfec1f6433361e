import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_timing_figures(tmp_path):
    report = write(tmp_path, "slow.figures",
                   "setup_slack_ns = 0.2316\nhold_slack_ns = -0.0150\nderate_pct = 5\nantenna_violations = 0\n")
    assert flow.read_figures(report, flow.TIMING_FIGURES) == {
        "setup_slack_ns": 0.2316, "hold_slack_ns": -0.015, "derate_pct": 5.0, "antenna_violations": 0.0}


def test_power_figure(tmp_path):
    report = write(tmp_path, "typical.figures", "power_mw = 1.2345\n")
    assert flow.read_figures(report, flow.POWER_FIGURES) == {"power_mw": 1.2345}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 0.1\nhold_slack_ns = 0.1\nderate_pct = 5\n", "lacks antenna_violations"),
    ("setup_slack_ns = INF\nhold_slack_ns = 0.1\nderate_pct = 5\nantenna_violations = 0\n", "is INF"),
    ("setup_slack_ns = nan\nhold_slack_ns = 0.1\nderate_pct = 5\nantenna_violations = 0\n", "is nan"),
    ("setup_slack_ns = -\nhold_slack_ns = 0.1\nderate_pct = 5\nantenna_violations = 0\n", "not a number"),
    ("Error: sta-0100 no clocks\n", "unreadable line"),
    ("", "lacks setup_slack_ns"),
])
def test_garbled_report_fails(tmp_path, text, message):
    report = write(tmp_path, "slow.figures", text)
    with pytest.raises(flow.FlowError, match=message):
        flow.read_figures(report, flow.TIMING_FIGURES)


def test_unconstrained_slack_fails(tmp_path):
    report = write(tmp_path, "fast.figures", "setup_slack_ns = 1000000015047466219876688855040.0000\n"
                   "hold_slack_ns = 0.1\nderate_pct = 5\nantenna_violations = 0\n")
    with pytest.raises(flow.FlowError, match="no constrained path"):
        flow.read_figures(report, flow.TIMING_FIGURES)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read_figures(tmp_path / "fast.figures", flow.TIMING_FIGURES)


def test_route_violations_last_iteration(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0195] Start 0th optimization iteration.\n"
                "[INFO DRT-0199]   Number of violations = 41.\n"
                "[INFO DRT-0195] Start 1st optimization iteration.\n"
                "[INFO DRT-0199]   Number of violations = 3.\n"
                "[INFO DRT-0195] Start 2nd optimization iteration.\n"
                "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log) == 0


def test_route_log_without_count_fails(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log)


def test_unrouted_nets_fail(tmp_path):
    log = write(tmp_path, "5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\nError: Design has unrouted nets.\n")
    with pytest.raises(flow.FlowError, match="unrouted"):
        flow.route_violations(log)


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no router log"):
        flow.route_violations(tmp_path / "5_2_route.log")
