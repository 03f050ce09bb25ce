import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_sequencer", ROOT / "scripts/flow_sequencer.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# corner report

def test_known_report_gives_setup_at_slow_and_hold_at_fast():
    assert flow.corner_slack(CASES / "flow_corner_slack.rpt") == (8.0918, 0.2797)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_wins_in_either_order(tmp_path, order):
    lines = {"slow": "slow setup 1.25 hold 0.40", "fast": "fast setup 3.50 hold -0.02"}
    path = write(tmp_path, "corners.rpt", "\n".join(lines[name] for name in order) + "\n")
    assert flow.corner_slack(path) == (1.25, -0.02)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.corner_slack(tmp_path / "6_corner_slack.rpt")


@pytest.mark.parametrize("text, message", [
    ("slow setup 8.09 hold 0.88\nfast setup 9.35 hold\n", "unreadable line"),
    ("slow setup 8.09 hold 0.88\nfast setup nan hold 0.28\n", "unconstrained"),
    ("slow setup 8.09 hold 0.88\nfast setup 9.35 hold 1e+30\n", "unconstrained"),
    ("slow setup 8.09 hold 0.88\nfast setup 9.35 hold 0.2x\n", "not a number"),
    ("slow setup 8.09 hold 0.88\n", "expected"),
    ("slow setup 8.09 hold 0.88\nslow setup 8.09 hold 0.88\nfast setup 9.35 hold 0.28\n", "twice"),
    ("", "expected"),
])
def test_garbled_report_is_refused(tmp_path, text, message):
    path = write(tmp_path, "corners.rpt", text)
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slack(path)


# route metrics

def test_known_route_is_clean_after_early_iterations_with_errors():
    metrics = json.loads((CASES / "flow_route.json").read_text())
    assert metrics["detailedroute__route__drc_errors__iter:0"] > 0
    assert flow.route_violations(CASES / "flow_route.json") == 0


def test_drc_and_antenna_violations_add_up(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    path = write(tmp_path, "route.json", json.dumps(metrics))
    assert flow.route_violations(path) == 4


def test_missing_route_metrics_are_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0',
    '{"detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '[0, 0]',
])
def test_garbled_route_metrics_are_refused(tmp_path, text):
    path = write(tmp_path, "route.json", text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(path)


# figures from a finished run

def test_figures_come_from_the_run_folders(tmp_path):
    reports = tmp_path / "reports" / flow.RUN
    logs = tmp_path / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    write(reports, "6_corner_slack.rpt", (CASES / "flow_corner_slack.rpt").read_text())
    write(logs, "5_2_route.json", (CASES / "flow_route.json").read_text())
    assert flow.figures(tmp_path) == {
        "setup_slack_ns": 8.0918, "hold_slack_ns": 0.2797, "route_violations": 0}
