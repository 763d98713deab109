import numpy as np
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


def test_garbled_earlier_value_fails():
    text = "noise_rms_high = nan\nnoise_rms_high = 2.0e-4\n"
    with pytest.raises(ValueError, match="not a number"):
        logs.values(text, ["noise_rms_high"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        logs.read_log(tmp_path / "run.log")


def test_run_folder_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_DIR"):
        logs.run_folder()


WAVEFORM = """time v(topp) v(topn)
 0.0 0.10 0.90
 1.0e-6 0.30 0.70
 2.0e-6 0.50 0.50
"""


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_waveform_columns_and_interpolation(tmp_path):
    data = logs.read_waveform(write(tmp_path, WAVEFORM), ["time", "v(topp)", "v(topn)"])
    assert data.shape == (3, 3)
    assert logs.values_at(data, 1, [0.5e-6, 2.0e-6]) == pytest.approx([0.2, 0.5])
    assert logs.values_at(data, 2, [1.5e-6]) == pytest.approx([0.6])


def test_waveform_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        logs.read_waveform(tmp_path / "none.txt", ["time", "v(topp)"])


def test_waveform_wrong_header_fails(tmp_path):
    with pytest.raises(ValueError, match="header"):
        logs.read_waveform(write(tmp_path, WAVEFORM), ["time", "v(topn)", "v(topp)"])


def test_waveform_short_fails(tmp_path):
    short = "\n".join(WAVEFORM.splitlines()[:2]) + "\n"
    with pytest.raises(ValueError, match="1 rows"):
        logs.read_waveform(write(tmp_path, short), ["time", "v(topp)", "v(topn)"])


def test_waveform_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3 is not numeric"):
        logs.read_waveform(write(tmp_path, WAVEFORM.replace("0.30", "0.3O")), ["time", "v(topp)", "v(topn)"])


def test_waveform_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="2 columns"):
        logs.read_waveform(write(tmp_path, WAVEFORM.replace(" 0.70", "")), ["time", "v(topp)", "v(topn)"])


def test_waveform_time_must_rise(tmp_path):
    with pytest.raises(ValueError, match="does not rise"):
        logs.read_waveform(write(tmp_path, WAVEFORM.replace("2.0e-6", "1.0e-6")), ["time", "v(topp)", "v(topn)"])


def test_samples_outside_the_run_fail():
    data = np.array([[0.0, 1.0], [1.0e-6, 2.0]])
    with pytest.raises(ValueError, match="covers"):
        logs.values_at(data, 1, [0.5e-6, 1.5e-6])
