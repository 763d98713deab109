import numpy as np
import pytest

from sarmeas.spectrum import sfdr_db, sndr_db

SAMPLES = 128
TONE_BIN = 61


def _wave(bin_, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(SAMPLES) / SAMPLES + 0.3)


def test_sfdr_of_one_spur():
    record = _wave(TONE_BIN) + _wave(5, 1e-3)
    assert sfdr_db(record) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_takes_the_largest_spur_in_either_order():
    small, large = _wave(5, 1e-4), _wave(9, 1e-3)
    assert sfdr_db(_wave(TONE_BIN) + small + large) == pytest.approx(60.0, abs=1e-6)
    assert sfdr_db(_wave(TONE_BIN) + _wave(5, 1e-3) + _wave(9, 1e-4)) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_amplitude_factor_of_two_is_six_db():
    assert sfdr_db(_wave(TONE_BIN) + _wave(5, 2e-3)) == pytest.approx(53.98, abs=0.01)


def test_sndr_sums_every_other_bin():
    record = _wave(TONE_BIN) + _wave(5, 1e-3) + _wave(9, 1e-3)
    assert sndr_db(record) == pytest.approx(60.0 - 10 * np.log10(2), abs=1e-6)
    assert sfdr_db(record) == pytest.approx(60.0, abs=1e-6)


def test_dc_is_not_a_spur():
    assert sfdr_db(_wave(TONE_BIN) + 0.6 + _wave(5, 1e-3)) == pytest.approx(60.0, abs=1e-6)


def test_given_signal_bin():
    record = _wave(TONE_BIN) + _wave(5, 1e-3)
    assert sfdr_db(record, signal_bin=5) == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("record, message", [
    ([1.0, 2.0, 3.0], "at least 8"),
    ([0.0] * 16, "no signal"),
    ([1.0, float("nan")] * 8, "finite"),
])
def test_bad_record_fails(record, message):
    with pytest.raises(ValueError, match=message):
        sfdr_db(record)


def test_signal_bin_outside_record_fails():
    with pytest.raises(ValueError, match="outside"):
        sndr_db(_wave(TONE_BIN), signal_bin=200)
