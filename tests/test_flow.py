"""Tests of the flow bench's report reading."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_slack_by_corner():
    slack = flow.read_corner_slack(CASES / "flow_slack.rpt")
    assert slack == {"slow": {"max": 64.27, "min": 21.16}, "fast": {"max": 305.77, "min": 25.50}}
    assert flow.worst_slack(slack, "max") == pytest.approx(64.27)
    assert flow.worst_slack(slack, "min") == pytest.approx(21.16)


def test_slack_in_both_orders():
    # the fast corner first, with the lesser hold slack
    slack = flow.read_corner_slack(CASES / "flow_slack_fast_first.rpt")
    assert flow.worst_slack(slack, "max") == pytest.approx(64.27)
    assert flow.worst_slack(slack, "min") == pytest.approx(18.40)


def test_negative_slack_stays_negative():
    slack = flow.read_corner_slack(CASES / "flow_slack_negative.rpt")
    assert flow.worst_slack(slack, "min") == pytest.approx(-3.20)
    assert flow.worst_slack(slack, "max") == pytest.approx(64.27)


def test_missing_corner_fails():
    slack = flow.read_corner_slack(CASES / "flow_slack_missing.rpt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slack, "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slack, "min")


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"slow": {"max": 1e30}, "fast": {"max": 1e30}}, "max")


def test_garbled_or_missing_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / "flow_slack_garbled.rpt")
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(CASES / "no_such_report.rpt")


def test_power_by_corner():
    power = flow.read_power(CASES / "flow_finish.rpt")
    assert power == {"slow": pytest.approx(4.59e-4), "fast": pytest.approx(7.40e-4)}
    assert flow.read_power(CASES / "flow_finish_fast_first.rpt") == power
    assert flow.power_mw(power) == pytest.approx(0.740)


def test_power_missing_corner_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.read_power(CASES / "flow_finish_missing.rpt")
    with pytest.raises(flow.FlowError):
        flow.read_power(CASES / "flow_finish_garbled.rpt")


def test_drc_count():
    assert flow.read_drc(CASES / "flow_route.txt") == 0
    assert flow.read_drc(CASES / "flow_route_violations.txt") == 2
    with pytest.raises(flow.FlowError):
        flow.read_drc(CASES / "flow_route_unfinished.txt")


def test_power_after_global_routing():
    power = flow.read_power(CASES / "flow_global_route.rpt", "global route")
    assert flow.power_mw(power) == pytest.approx(0.803)
    with pytest.raises(flow.FlowError):
        flow.read_power(CASES / "flow_global_route.rpt", "finish")


def test_cells_and_area():
    assert flow.read_cells(CASES / "flow_metrics.json", "globalroute") == (1071, pytest.approx(125.286))
    with pytest.raises(flow.FlowError):
        flow.read_cells(CASES / "flow_metrics.json", "finish")
    with pytest.raises(flow.FlowError):
        flow.read_cells(CASES / "flow_metrics_garbled.json", "globalroute")


def test_finished_steps():
    lines = (CASES / "flow_steps.txt").read_text().splitlines()
    steps = [flow.finished_step(line) for line in lines]
    assert [step for step in steps if step] == [("1_synth", "7 s"), ("3_3_place_gp", "6.80 s of CPU"),
                                                ("5_1_grt", "53.47 s of CPU")]
