import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sarmeas import LSB_V, logs, timeout

# benches/ is not a package
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "timeout.py"
spec = importlib.util.spec_from_file_location("timeout_bench", SCRIPT)
timeout_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timeout_bench)

DIGITAL = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1)
SWITCHED = np.array(DIGITAL[:-1], dtype=float)
VREF, VCM = 1.2, 0.6
UNIT_V = VREF / 1024


def exact(alpha=1.0, reference=VREF):
    """Parameters whose every step is exactly its unit count of VREF*alpha/1024."""
    steps = SWITCHED * UNIT_V * alpha * reference / VREF
    return timeout.quiet_parameters(steps, steps, reference, DIGITAL, VREF, VCM)


# Measured weights and alpha

def test_alpha_from_steps():
    parameters = exact(alpha=0.98)
    assert parameters.p.step_per_unit * 1024 == pytest.approx(0.98)
    assert parameters.n.units[:-1] == pytest.approx(SWITCHED)
    assert parameters.p.units[-1] == 1


def test_steps_read_at_a_lower_reference_give_the_same_conversion():
    # the steps scale with VREF at the arrays, so a run with it 1% low converts alike
    a, b = exact(), exact(reference=0.99 * VREF)
    inputs = np.linspace(-1.1, 1.1, 41)
    assert [timeout.ideal_code(a, v) for v in inputs] == [timeout.ideal_code(b, v) for v in inputs]


def test_side_steps_are_kept_apart():
    steps_p = SWITCHED * UNIT_V
    steps_n = steps_p.copy()
    steps_n[0] *= 1.01
    parameters = timeout.quiet_parameters(steps_p, steps_n, VREF, DIGITAL, VREF, VCM)
    assert parameters.n.units[0] > parameters.p.units[0]
    assert sum(parameters.n.units[:-1]) == pytest.approx(SWITCHED.sum())


# Thresholds and ideal codes

def test_first_comparison_threshold_is_zero():
    found = timeout.threshold(exact(), 1, 0.01)
    assert found.input_v == pytest.approx(0.0, abs=1e-12)
    assert np.isinf(found.margin_lsb)


def test_second_comparison_threshold_by_hand():
    # Above zero the MSB raises TOPN by 423 units, so comparison 2 sees vd - 423 units.
    found = timeout.threshold(exact(), 2, 0.5)
    assert found.input_v == pytest.approx(423 * UNIT_V, abs=1e-9)
    assert found.margin_lsb == pytest.approx(423 * UNIT_V / LSB_V)


def test_threshold_scales_with_alpha():
    found = timeout.threshold(exact(alpha=0.98), 2, 0.5)
    assert found.input_v == pytest.approx(0.98 * 423 * UNIT_V, abs=1e-9)


@pytest.mark.parametrize("comparison, centre", [(11, 0.3), (12, -0.3)])
def test_late_threshold_splits_the_codes(comparison, centre):
    parameters = exact(alpha=0.984)
    found = timeout.threshold(parameters, comparison, centre)
    assert abs(found.input_v - centre) <= timeout.SEARCH_SPAN_LSB * LSB_V
    decisions, residues = timeout.residues(parameters, found.input_v + np.array([-0.25, 0.0, 0.25]) * LSB_V)
    assert residues[comparison - 1, 1] == pytest.approx(0.0, abs=1e-9)
    assert residues[comparison - 1, 0] == pytest.approx(-0.25 * LSB_V)
    assert np.all(decisions[:comparison - 1] == decisions[:comparison - 1, :1])
    assert found.margin_lsb == pytest.approx(np.min(np.abs(residues[:comparison - 1, 1])) / LSB_V)
    above = timeout.ideal_code(parameters, found.input_v + 0.25 * LSB_V)
    below = timeout.ideal_code(parameters, found.input_v - 0.25 * LSB_V)
    assert above - below == 1


@pytest.mark.parametrize("previous", [0, 1])
def test_threshold_after_a_given_decision(previous):
    parameters = exact(alpha=0.984)
    found = timeout.threshold(parameters, 12, -0.3, previous=previous)
    decisions, _ = timeout.residues(parameters, np.array([found.input_v]))
    assert decisions[10, 0] == bool(previous)


def test_threshold_out_of_range_comparison():
    with pytest.raises(ValueError, match="comparison 13"):
        timeout.threshold(exact(), 13, 0.0)


@pytest.mark.parametrize("volts, code", [(0.3 * LSB_V, 512), (-0.3 * LSB_V, 511), (1.2, 1023), (-1.2, 0),
                                         (0.48, 716)])
def test_ideal_code(volts, code):
    assert timeout.ideal_code(exact(), volts) == code


# Fixture log

LOG = """sar_ctrl: time_ns=3625.000 code=716
timeout_fixture: frame=0 comparison=0 fires=12 strobes=12 held_at_fire=0 forced=0 gave_up=0 held_again=0 timeout_ns=0.000 released_ns=0.000 decisions=101100101100
sar_ctrl: time_ns=4875.000 code=512
timeout_fixture: frame=1 comparison=1 fires=12 strobes=13 held_at_fire=1 forced=1 gave_up=0 held_again=0 timeout_ns=4036.512 released_ns=4036.967 decisions=100000000000
timeout_fixture: frame=2 comparison=12 fires=12 strobes=12 held_at_fire=1 forced=0 gave_up=1 held_again=0 timeout_ns=0.000 released_ns=5500.250 decisions=0111xxxxxxxx
"""


def test_fixture_frames():
    frames = timeout.read_frames(LOG)
    assert [frame.frame for frame in frames] == [0, 1, 2]
    assert frames[1].strobes == 13 and frames[1].forced and frames[1].held_at_fire
    assert frames[1].released_ns - frames[1].timeout_ns == pytest.approx(0.455)
    assert frames[2].gave_up and not frames[2].forced
    assert frames[0].decisions == "101100101100"
    assert logs.codes(LOG) == [716, 512]


def test_fixture_frame_gap_fails():
    text = LOG.replace("frame=1 ", "frame=3 ")
    with pytest.raises(logs.RunError, match="without a gap"):
        timeout.read_frames(text)


def test_fixture_garbled_line_fails():
    text = LOG.replace("strobes=13", "strobes=1e")
    with pytest.raises(logs.RunError, match="unreadable fixture line"):
        timeout.read_frames(text)


# Deck edits

NETLIST = """* cells
.subckt sar_comparator VDD VSS CLK INP INN OUTP OUTN
M1 OUTP INP VSS VSS nfet
.ends sar_comparator
.subckt sar_core VDD VSS CLK COMP
+ LOOP STROBE
XCMP VDD VSS CLK_CMP TOPP TOPN OUTP OUTN sar_comparator
XDETT TIMER VSS VSS VDD VDD TIMEOUT sky130_fd_sc_hd__buf_1
.ends sar_core
"""


def test_core_ports_added():
    text = timeout.add_subckt_ports(NETLIST, "sar_core", ("OUTP", "TIMEOUT", "CLK_CMP"))
    assert ".subckt sar_core VDD VSS CLK COMP LOOP STROBE OUTP TIMEOUT CLK_CMP\n" in text
    assert ".subckt sar_comparator VDD VSS CLK INP INN OUTP OUTN\n" in text
    assert text.count("\n") == NETLIST.count("\n") - 1


def test_core_port_without_net_fails():
    with pytest.raises(logs.RunError, match="sar_core has no net GO"):
        timeout.add_subckt_ports(NETLIST, "sar_core", ("OUTP", "GO"))


def test_core_port_twice_fails():
    with pytest.raises(logs.RunError, match="LOOP is already a port"):
        timeout.add_subckt_ports(NETLIST, "sar_core", ("LOOP",))


def test_missing_subcircuit_fails():
    with pytest.raises(logs.RunError, match="no subcircuit sar_adc"):
        timeout.add_subckt_ports(NETLIST, "sar_adc", ("OUTP",))


DECK = """title
.model sar_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl.vvp"] delay=2.6n
ACTRL [clk_d rst_n_d] [sample_d
+ step_d] sar_ctrl_model
XCORE vdd vss clk comp
+ loop strobe sar_core
XCORE2 a b other
.end
"""


def test_instance_nodes_added():
    text = timeout.add_instance_nodes(DECK, "XCORE", ["outp", "timeout"])
    assert "XCORE vdd vss clk comp loop strobe outp timeout sar_core\nXCORE2 a b other\n" in text


def test_vector_nodes_added():
    text = timeout.add_vector_nodes(DECK, "ACTRL", ["loop_seen_d"], ["hold_d"])
    assert "ACTRL [clk_d rst_n_d loop_seen_d] [sample_d step_d hold_d] sar_ctrl_model\n" in text


def test_model_replaced_and_its_delay_read():
    text = timeout.replace_model(DECK, "sar_ctrl_model", ".model sar_ctrl_model d_cosim delay=10p")
    assert ".model sar_ctrl_model d_cosim delay=10p\nACTRL" in text
    assert timeout.model_delay_ns(timeout.model_statement(DECK, "sar_ctrl_model")) == pytest.approx(2.6)
    assert timeout.model_delay_ns("delay=10p") == pytest.approx(0.01)
    assert timeout.model_delay_ns("delay=3e-9") == pytest.approx(3.0)


def test_missing_instance_fails():
    with pytest.raises(logs.RunError, match="expected one instance ACORE"):
        timeout.add_vector_nodes(DECK, "ACORE", [], [])


# Cases and schedule

def test_cases_in_frame_order():
    cases = timeout_bench.plan_cases(exact(alpha=0.984))
    assert [case["comparison"] for case in cases] == [1] * 4 + [11] * 4 + [12] * 4
    assert [case["polarity"] for case in cases[:4]] == [1, 1, -1, -1]
    assert [case["release_ns"] for case in cases[:4]] == [0.5, 1.5, 0.5, 1.5]
    for case in cases:
        assert case["input_v"] - case["threshold_v"] == pytest.approx(case["polarity"] * 0.25 * LSB_V)


def test_schedule_names_each_frame_path(tmp_path):
    cases = timeout_bench.plan_cases(exact())
    timeout_bench.write_schedule(tmp_path, cases)
    words = [line.split("//")[0].split() for line in (tmp_path / "timeout_schedule.mem").read_text().splitlines()]
    words = [word for word in words if word]
    assert words[0] == ["0", "0"]
    assert [int(word[0], 16) for word in words[1:]] == [case["comparison"] for case in cases]
    assert [int(word[1], 16) for word in words[1:]] == [0, 1] * 6


def test_release_paths_wait_the_release_less_the_path():
    text = timeout_bench.release_paths()
    assert f"rise_delay={round((0.5 - timeout_bench.PATH_NS) * 1000)}p" in text
    assert f"rise_delay={round((1.5 - timeout_bench.PATH_NS) * 1000)}p" in text
    assert "AHOLD1 [arm1_d ~timeout1_d] hold1_d hold_gate" in text
    assert "AHOLD [hold0_d hold1_d] hold_d hold_join" in text
