import pytest

from sarmeas import logs

LOG = """Doing analysis at TEMP = 27.000000
sar_ctrl: time_ns=4250.801 code=720
sar_ctrl: time_ns=6250.801 code=1007
vin_s0              =  4.800000e-01
vin_s1              =  1.140000e+00
sar_ctrl: time_ns=8250.797 code=16
bad_value           =  failed
"""


def test_codes_in_order():
    assert logs.codes(LOG) == [720, 1007, 16]


def test_values_by_name_in_asked_order():
    assert logs.values(LOG, ["vin_s1", "vin_s0"]) == [1.14, 0.48]


def test_missing_value_fails():
    with pytest.raises(ValueError, match="vin_s2 is not in the log"):
        logs.values(LOG, ["vin_s2"])


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        logs.values(LOG, ["bad_value"])


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="outside"):
        logs.codes("sar_ctrl: time_ns=1.0 code=1024\n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        logs.read_log(tmp_path / "run.log")
