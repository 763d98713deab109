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


def test_measured_power_groups():
    groups = flow.power_groups_uw(case("power_measured.txt"))
    assert groups["Sequential"] == pytest.approx(4.1517)
    assert groups["Combinational"] == pytest.approx(4.7142)
    assert groups["Clock"] == pytest.approx(6.8643)
    assert groups["Total"] == pytest.approx(15.73)


def test_missing_clock_group_fails():
    text = case("power_measured.txt").replace("Clock    ", "Clocks   ")
    with pytest.raises(flow.FlowError, match="0 Clock rows"):
        flow.power_groups_uw(text)


def test_groups_over_the_total_fail():
    text = case("power_measured.txt").replace("6.8643e-06", "9.8643e-06")
    with pytest.raises(flow.FlowError, match="more than the total"):
        flow.power_groups_uw(text)


def test_every_pin_annotated():
    assert flow.annotated_pins(case("power_measured.txt")) == 1026


def test_unannotated_pins_fail():
    text = case("power_measured.txt").replace("unannotated     0", "unannotated     12")
    with pytest.raises(flow.FlowError, match="12 pins have no activity from the VCD"):
        flow.annotated_pins(text)


def test_no_annotation_line_fails():
    text = case("power_measured.txt").replace("Annotated 1026 pin", "Read 1026 pin")
    with pytest.raises(flow.FlowError, match="0 'Annotated N pin activities' lines"):
        flow.annotated_pins(text)


def test_activity_window():
    line = "sar_ctrl_activity: frames=32 codes=32 unknown=0 out_of_order=0\n"
    assert flow.activity_summary(line)["codes"] == 32


@pytest.mark.parametrize("line, message", [
    ("frames=32 codes=31 unknown=0 out_of_order=0", "31 codes in a window of 32 frames"),
    ("frames=32 codes=32 unknown=2 out_of_order=0", "2 codes of the routed netlist were unknown"),
    ("frames=32 codes=32 unknown=0 out_of_order=1", "1 codes of the routed netlist did not rise"),
])
def test_activity_window_faults(line, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.activity_summary(f"sar_ctrl_activity: {line}\n")


def test_activity_without_summary_fails():
    with pytest.raises(flow.FlowError, match="no 'sar_ctrl_activity:' summary line"):
        flow.activity_summary("VCD info: dumpfile opened\n")
