import numpy as np
import pytest

from sarmeas import blocks, logs

VCM, VREF = 0.6, 1.2


def synthetic_waveform(step_per_unit=(0.00096, 0.00094), coupling=(0.002, 0.004), droop=(30.0, -50.0),
                       held_error=0.001):
    """Top plates of model_blocks.sp's frames built from known parameters."""
    times, rows = [], []
    step = dict(zip("pn", step_per_unit))
    couple = dict(zip("pn", coupling))
    rate = dict(zip("pn", droop))
    for frame, differential in enumerate(blocks.FRAME_INPUTS_V):
        source = {"p": VCM + differential / 2, "n": VCM - differential / 2}
        plate = {side: source[side] + held_error for side in "pn"}
        values = []
        for comparison in range(12):
            for side, units, _, after in blocks.STEPS:
                if comparison == after - 1:
                    other = "n" if side == "p" else "p"
                    before_max = max(plate.values())
                    plate[side] += VREF * step[side] * units
                    plate[other] += couple[other] * (max(plate.values()) - before_max)
            if comparison > blocks.DROOP_FROM:
                for side in "pn":
                    plate[side] += rate[side] * blocks.CLOCK_S
            values.append((plate["p"], plate["n"]))
        for comparison, (top_p, top_n) in enumerate(values):
            instant = blocks.comparison_time(frame, comparison + 1)
            for offset in (-1e-9, 0.0, 1e-9):
                times.append(instant + offset)
                rows.append((top_p, top_n, source["p"], source["n"], VREF))
    return np.column_stack([times, np.array(rows)])


def test_core_parameters_give_back_known_steps_coupling_and_droop():
    result = blocks.core_parameters(synthetic_waveform(), VCM, VREF)
    assert result["step_per_unit_p"] == pytest.approx(0.00096, rel=1e-9)
    assert result["step_per_unit_n"] == pytest.approx(0.00094, rel=1e-9)
    assert result["coupling_p"] == pytest.approx(0.002, rel=1e-6)
    assert result["coupling_n"] == pytest.approx(0.004, rel=1e-6)
    assert result["droop_rate_p"] == pytest.approx(30.0, rel=1e-6)
    assert result["droop_rate_n"] == pytest.approx(-50.0, rel=1e-6)
    assert np.allclose(result["held_p"] - result["input_p"], 0.001)


def test_core_parameters_fail_on_a_weight_that_did_not_rise():
    waveform = synthetic_waveform(step_per_unit=(0.00096, 0.0))
    with pytest.raises(logs.RunError, match="raised its top plate"):
        blocks.core_parameters(waveform, VCM, VREF)


def test_core_parameters_fail_on_a_short_run_or_wrong_inputs():
    waveform = synthetic_waveform()
    with pytest.raises(logs.RunError, match="waveform covers"):
        blocks.core_parameters(waveform[: len(waveform) // 2], VCM, VREF)
    with pytest.raises(logs.RunError, match="frame 0 holds inputs"):
        blocks.core_parameters(waveform, 0.5, VREF)


def test_held_error_fit_recovers_a_cubic():
    inputs = np.linspace(0.03, 1.17, 5)
    error = 0.002 - 0.004 * inputs + 0.003 * inputs ** 3
    coefficients, residual = blocks.fit_held_error(inputs, inputs + error)
    assert coefficients == pytest.approx([0.003, 0.0, -0.004, 0.002], abs=1e-9)
    assert residual < 1e-12
    with pytest.raises(logs.RunError, match="more than 3 pairs"):
        blocks.fit_held_error(inputs[:3], inputs[:3])
    with pytest.raises(logs.RunError, match="not a finite"):
        blocks.fit_held_error(inputs, np.full(5, np.nan))


def test_write_deck_reads_in_project_includes(tmp_path):
    deck = blocks.write_deck(blocks.BENCHES / "converter.sp", tmp_path / "run", "/kit/header.spice",
                             "/run/cells.spice")
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert ".subckt sar_core" in text
    assert "$ROOT" not in text and 'sim_args=["./cosim0"]' in text
    assert (tmp_path / "run" / "cosim0").resolve() == (blocks.ROOT / "build" / "sar_ctrl.vvp").resolve()
    empty = tmp_path / "empty.sp"
    empty.write_text("\n.end\n")
    with pytest.raises(logs.RunError, match="no title line"):
        blocks.write_deck(empty, tmp_path / "bad", "h", "n")
