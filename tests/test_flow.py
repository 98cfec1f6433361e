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


def arrivals(early, late):
    """Figures with every line at the given early and late arrival."""
    found = {}
    for line in flow.LINES:
        found[f"early_{line}_ns"] = early
        found[f"late_{line}_ns"] = late
    return found


def test_arrival_spread_known_answer():
    found = arrivals(6.0, 6.5)
    found["late_fine_7_ns"] = 8.7
    found["early_dith_0_ns"] = 5.9
    assert flow.arrival_spread(found) == pytest.approx(2.8)


@pytest.mark.parametrize("first, second", [("fine_0", "dith_2"), ("dith_2", "fine_0")])
def test_arrival_spread_takes_latest_and_earliest_in_either_order(first, second):
    found = arrivals(6.0, 6.2)
    found[f"late_{first}_ns"] = 7.5
    found[f"early_{second}_ns"] = 5.5
    assert flow.arrival_spread(found) == pytest.approx(2.0)


def test_arrival_spread_needs_every_line():
    found = arrivals(6.0, 6.2)
    del found["early_dith_1_ns"]
    with pytest.raises(flow.FlowError, match="early_dith_1_ns"):
        flow.arrival_spread(found)


def test_arrival_spread_refuses_an_early_arrival_after_the_late_one():
    found = arrivals(6.0, 6.2)
    found["early_fine_3_ns"] = 6.4
    with pytest.raises(flow.FlowError, match="fine_3"):
        flow.arrival_spread(found)


def test_arrivals_read_from_the_report(tmp_path):
    lines = [f"{name} = 6.1000" for name in flow.ARRIVAL_FIGURES if name != "late_fine_5_ns"]
    report = write(tmp_path, "slow.figures", "\n".join(lines) + "\nlate_fine_5_ns = 8.9000\n")
    found = flow.read_figures(report, flow.ARRIVAL_FIGURES)
    assert flow.arrival_spread(found) == pytest.approx(2.8)
    report = write(tmp_path, "slow.figures", "\n".join(lines) + "\n")
    with pytest.raises(flow.FlowError, match="lacks late_fine_5_ns"):
        flow.read_figures(report, flow.ARRIVAL_FIGURES)
