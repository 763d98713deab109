import importlib.util
from pathlib import Path

import pytest

# benches/ is not a package, and benches/logic/ holds the SystemVerilog
SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

OUTPUT = """fail: self-timed conversion 12 cycle 0: CODE 517, weighted sum of decisions 553
logic: conversions=6200 failures=1 codes_seen=1024
sar_ctrl_tb.sv:232: $finish called at 12400563500 (1ps)
"""


def test_good_summary():
    counts = logic_bench.parse_summary(OUTPUT, "logic", logic_bench.LOGIC_FIELDS)
    assert counts == {"conversions": 6200, "failures": 1, "codes_seen": 1024}


def test_reset_summary():
    counts = logic_bench.parse_summary("reset: unknown_outputs=0\n", "reset", logic_bench.RESET_FIELDS)
    assert counts == {"unknown_outputs": 0}


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError, match="no 'reset:' summary line"):
        logic_bench.parse_summary(OUTPUT, "reset", logic_bench.RESET_FIELDS)


def test_garbled_number_fails():
    text = "logic: conversions=6200 failures=1x codes_seen=1024\n"
    with pytest.raises(logic_bench.BenchError, match="failures=1x is not a count"):
        logic_bench.parse_summary(text, "logic", logic_bench.LOGIC_FIELDS)


def test_missing_field_fails():
    text = "logic: conversions=6200 failures=0\n"
    with pytest.raises(logic_bench.BenchError, match="lacks codes_seen"):
        logic_bench.parse_summary(text, "logic", logic_bench.LOGIC_FIELDS)


def test_no_conversion_fails():
    counts = {"conversions": 0, "failures": 0, "codes_seen": 0}
    with pytest.raises(logic_bench.BenchError, match="no conversion"):
        logic_bench.check_logic(counts)


MODES_OUTPUT = """logic_synchronous: conversions=6200 failures=0 codes_seen=1024
logic_self_timed: conversions=4100 failures=3 codes_seen=1024
logic: conversions=10300 failures=3 codes_seen=1024
"""


def test_mode_summaries():
    counts = logic_bench.mode_counts(MODES_OUTPUT)
    assert counts["synchronous"] == {"conversions": 6200, "failures": 0, "codes_seen": 1024}
    assert counts["self-timed"] == {"conversions": 4100, "failures": 3, "codes_seen": 1024}


def test_mode_line_is_not_the_summary():
    counts = logic_bench.parse_summary(MODES_OUTPUT, "logic", logic_bench.LOGIC_FIELDS)
    assert counts == {"conversions": 10300, "failures": 3, "codes_seen": 1024}


def test_missing_mode_fails():
    text = MODES_OUTPUT.replace("logic_self_timed:", "logic_self-timed:")
    with pytest.raises(logic_bench.BenchError, match="no 'logic_self_timed:' summary line"):
        logic_bench.mode_counts(text)


def test_mode_without_conversions_fails():
    text = MODES_OUTPUT.replace("conversions=4100 failures=3", "conversions=0 failures=0")
    with pytest.raises(logic_bench.BenchError, match="no self-timed conversion"):
        logic_bench.mode_counts(text)
