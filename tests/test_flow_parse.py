from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_clean_route_has_no_violations():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_violations_counted_from_the_report():
    assert flow.route_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


def test_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="counts 3 violations, its report lists 0"):
        flow.route_violations(case("route_three.log"), "")


def test_route_log_without_count_fails():
    log = case("route_clean.log").replace("Number of violations", "Number of markers")
    with pytest.raises(flow.FlowError, match="no 'Number of violations' line"):
        flow.route_violations(log, "")


def test_unfinished_route_fails():
    log = case("route_clean.log").replace("Complete detail routing", "")
    with pytest.raises(flow.FlowError, match="does not reach"):
        flow.route_violations(log, "")


def test_garbled_violation_count_fails():
    log = case("route_clean.log").replace("violations = 0.", "violations = O.")
    with pytest.raises(flow.FlowError, match="'O' is not a number"):
        flow.route_violations(log, "")


def test_worst_slacks():
    text = case("slack_ss.txt")
    assert flow.worst_slack(text, "max") == 2.3755
    assert flow.worst_slack(text, "min") == 0.1893


def test_missing_slack_fails():
    text = case("slack_ss.txt").replace("worst slack min", "worst slew min")
    with pytest.raises(flow.FlowError, match="0 'worst slack min' lines"):
        flow.worst_slack(text, "min")


def test_unconstrained_slack_fails():
    text = case("slack_ss.txt").replace("2.3755", "INF")
    with pytest.raises(flow.FlowError, match="'INF' is not a number"):
        flow.worst_slack(text, "max")


def test_total_power_in_microwatts():
    assert flow.total_power_uw(case("power_tt.txt")) == pytest.approx(56.07)


def test_missing_power_table_fails():
    text = case("power_tt.txt").replace("Internal", "Inner")
    with pytest.raises(flow.FlowError, match="no report_power table"):
        flow.total_power_uw(text)


def test_garbled_total_power_fails():
    text = case("power_tt.txt").replace("5.6070e-05", "5.6070e-0S")
    with pytest.raises(flow.FlowError, match="'5.6070e-0S' is not a number"):
        flow.total_power_uw(text)
