import numpy as np
import pytest

from sarmeas import LSB_V, fit


def test_endpoint_line_through_extremes():
    slope, intercept = fit.endpoint_line([-1.0, 1.0, 0.0], [100, 900, 505])
    assert slope == pytest.approx(400)
    assert intercept == pytest.approx(500)


def test_endpoint_line_order_of_points_does_not_matter():
    assert fit.endpoint_line([1.0, 0.0, -1.0], [900, 505, 100]) == pytest.approx((400, 500))


def test_endpoint_errors_sign():
    errors = fit.endpoint_errors([-1.0, 1.0, 0.0, 0.5], [100, 900, 505, 697])
    assert errors == pytest.approx([0, 0, 5, -3])


def test_endpoint_errors_against_given_line():
    errors = fit.endpoint_errors([0.25], [610], (400, 500))
    assert errors == pytest.approx([10])


def test_offset_and_gain():
    ideal_slope = 1 / LSB_V
    assert fit.offset_lsb((ideal_slope, 515.5)) == pytest.approx(4.0)
    assert fit.offset_lsb((ideal_slope, 507.5)) == pytest.approx(-4.0)
    assert fit.gain_error_pct((0.98 * ideal_slope, 511.5)) == pytest.approx(-2.0)
    assert fit.gain_error_pct((1.01 * ideal_slope, 511.5)) == pytest.approx(1.0)


def test_range_margin_takes_the_nearer_end_in_both_orders():
    assert fit.range_margin_lsb([16, 1007]) == 16
    assert fit.range_margin_lsb([1020, 30]) == 3
    assert fit.range_margin_lsb([3, 1000]) == 3


@pytest.mark.parametrize("inputs, codes, message", [
    ([0.0, 1.0], [1, 2, 3], "equal"),
    ([1.0, 1.0], [1, 2], "differ"),
    ([0.0, float("nan")], [1, 2], "finite"),
    ([0.0], [1], "at least"),
])
def test_bad_transfer_fails(inputs, codes, message):
    with pytest.raises(ValueError, match=message):
        fit.endpoint_errors(inputs, codes)


def test_range_margin_of_nothing_fails():
    with pytest.raises(ValueError, match="no codes"):
        fit.range_margin_lsb([])


def _tone(amplitude=400.0, offset=512.0, phase=0.7, samples=16):
    angle = 2 * np.pi * np.arange(samples) / samples
    return offset + amplitude * np.sin(angle + phase)


def test_sine_fit_recovers_tone():
    amplitude, phase, offset, residuals = fit.sine_fit(_tone(), 1)
    assert amplitude == pytest.approx(400)
    assert phase == pytest.approx(0.7)
    assert offset == pytest.approx(512)
    assert np.abs(residuals).max() < 1e-9


def test_sine_fit_residual_keeps_sign_and_place():
    record = _tone()
    record[5] += 3.0
    *_, residuals = fit.sine_fit(record, 1)
    assert int(np.argmax(np.abs(residuals))) == 5
    assert residuals[5] == pytest.approx(3.0 * (1 - 3 / 16))


def test_sine_fit_wrong_cycle_count_misfits():
    *_, residuals = fit.sine_fit(_tone(), 2)
    assert np.abs(residuals).max() > 100


@pytest.mark.parametrize("record, cycles, message", [
    ([1.0, 2.0], 1, "at least 4"),
    ([[1.0] * 8], 1, "1-D"),
    ([1.0, 2.0, float("inf"), 4.0, 5.0], 1, "finite"),
    ([1.0] * 16, 8, "can't be fitted"),
])
def test_bad_record_fails(record, cycles, message):
    with pytest.raises(ValueError, match=message):
        fit.sine_fit(record, cycles)
