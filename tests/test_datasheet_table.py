import pytest

from benches import datasheet_table


def test_walden_at_ten_effective_bits():
    # 61.96 dB is 10 effective bits: 1 uW / (1024 x 500 kS/s)
    assert datasheet_table.walden_fj(1.0, 61.96) == pytest.approx(1e-6 / (1024 * 500e3) * 1e15)


def test_schreier_adds_the_bandwidth_over_power():
    # 250 kHz / 1 uW is 114 dB
    assert datasheet_table.schreier_db(1.0, 60.0) == pytest.approx(60.0 + 113.9794, abs=1e-4)


def test_whole_ip_adds_the_controller():
    values = {("power_tt", "tt"): 10.0, ("controller_power_measured", "tt"): 5.0, ("model_sndr", "tt"): 61.96}
    text = datasheet_table.figures_of_merit(values)
    assert "| 15.00 |" in text
    assert f"| {datasheet_table.walden_fj(15.0, 61.96):.1f} |" in text


def test_missing_controller_power_fails():
    values = {("power_tt", "tt"): 10.0, ("model_sndr", "tt"): 61.96}
    with pytest.raises(SystemExit, match="controller_power_measured has no value at tt"):
        datasheet_table.figures_of_merit(values)
