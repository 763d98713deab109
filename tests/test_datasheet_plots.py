import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import datasheet_plots  # noqa: E402
from sarmeas import logs  # noqa: E402
from sarmodel.model import Comparator, Parameters, Side  # noqa: E402

WEIGHTS = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1)

TONE_LOG = """tone_codes = 16  976 961 878 739 565 383 221 103 47 62 145 284 458 640 802 920
tone_amplitude_lsb = 467.580
tone_offset_lsb = 511.500
max_error_lsb = 0.2628
"""


def _side(step):
    # numpy floats, as the model bench builds them from its block runs
    return Side(units=tuple(float(weight) for weight in WEIGHTS),
                mismatch_sigma=tuple(np.float64(1.8e-3) / np.sqrt(WEIGHTS)),
                step_per_unit=np.float64(step), total_capacitance=np.float64(11.62e-15) / step,
                held_error=tuple(np.array([-1.07e-3, 3.83e-3, 2.40e-3, -1.01e-4])),
                droop_rate=np.float64(-5.67), coupling=np.float64(9.39e-4))


def _parameters():
    comparator = Comparator(common_mode=(0.6, 1.18), offset=(-2.93e-5, -2.93e-5), noise=(1.761e-4, 1.914e-4))
    return Parameters(p=_side(0.9528e-3), n=_side(0.9526e-3), comparator=comparator, digital_weights=WEIGHTS,
                      temperature=398.15)


def _write(path, parameters):
    # as benches/model.py writes it
    record = {"parameters": dataclasses.asdict(parameters), "report": {"alpha_p": 0.9757}}
    path.write_text(json.dumps(record, indent=1, default=float))
    return path


# Model parameters

def test_rebuilt_parameters_equal_the_written_ones(tmp_path):
    parameters = _parameters()
    assert datasheet_plots.read_parameters(_write(tmp_path / "model_parameters.json", parameters)) == parameters


def test_missing_field_is_named(tmp_path):
    path = _write(tmp_path / "model_parameters.json", _parameters())
    record = json.loads(path.read_text())
    del record["parameters"]["p"]["coupling"]
    path.write_text(json.dumps(record))
    with pytest.raises(logs.RunError, match=r"parameters\.p lacks coupling"):
        datasheet_plots.read_parameters(path)


def test_text_in_place_of_a_number(tmp_path):
    path = _write(tmp_path / "model_parameters.json", _parameters())
    record = json.loads(path.read_text())
    record["parameters"]["comparator"]["noise"][1] = "nan"
    path.write_text(json.dumps(record))
    with pytest.raises(logs.RunError, match=r"comparator\.noise holds 'nan'"):
        datasheet_plots.read_parameters(path)


def test_truncated_json(tmp_path):
    path = _write(tmp_path / "model_parameters.json", _parameters())
    path.write_text(path.read_text()[:200])
    with pytest.raises(logs.RunError, match="is not JSON"):
        datasheet_plots.read_parameters(path)


def test_missing_corner_log(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    _write(folder / "model_parameters.json", _parameters())
    with pytest.raises(logs.RunError, match="command.log is missing"):
        datasheet_plots.read_corner(tmp_path, "tt")


# Tone

def test_tone_codes_and_fit(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(TONE_LOG)
    codes, amplitude, _, offset, residuals = datasheet_plots.read_tone(path)
    assert codes[0] == 976 and len(codes) == 16
    assert amplitude == pytest.approx(467.580, abs=5e-4)
    assert offset == pytest.approx(511.5, abs=5e-4)
    assert np.abs(residuals).max() == pytest.approx(0.2628, abs=5e-5)


@pytest.mark.parametrize("line, message", [
    ("tone_codes = 16  976 961 878 739 565 383 221 1o3 47 62 145 284 458 640 802 920", "not a count and whole codes"),
    ("tone_codes = 16  976 961 878 739 565 383 221 103 47 62 145 284 458 640 802", "lists 15 codes"),
    ("tone_codes =", "not a count and whole codes"),
])
def test_garbled_tone_codes(tmp_path, line, message):
    path = tmp_path / "post.log"
    path.write_text(TONE_LOG.replace(TONE_LOG.splitlines()[0], line))
    with pytest.raises(logs.RunError, match=message):
        datasheet_plots.read_tone(path)


def test_tone_fit_that_does_not_match_the_codes(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(TONE_LOG.replace("467.580", "468.580"))
    with pytest.raises(logs.RunError, match="tone_amplitude_lsb = 468.58 does not fit"):
        datasheet_plots.read_tone(path)
