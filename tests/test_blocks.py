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
    assert "sar_ctrl_model d_cosim" in text and ".include harness.sp" not in text
    assert "$ROOT" not in text and 'sim_args=["./cosim0"]' in text
    assert (tmp_path / "run" / "cosim0").resolve() == (blocks.ROOT / "build" / "sar_ctrl.vvp").resolve()
    empty = tmp_path / "empty.sp"
    empty.write_text("\n.end\n")
    with pytest.raises(logs.RunError, match="no title line"):
        blocks.write_deck(empty, tmp_path / "bad", "h", "n")


# model_weights.sp

STEPS = 1.2 * 0.98 / 1024 * np.array([423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2], dtype=float)


def weights_waveform(steps_p=STEPS, steps_n=STEPS, drift=(2.0, -3.0), reference=VREF, held=VCM - 0.0015):
    """Top plates of model_weights.sp built from known steps, on plates that drift (V/s)."""
    slot = blocks.WEIGHT_SLOT_S
    end = blocks.weight_edge("n", blocks.SWITCHED - 1) + 2 * slot
    edges = [blocks.weight_edge(side, index) + shift for side in "pn" for index in range(blocks.SWITCHED)
             for shift in (0.0, slot)]
    times = np.unique(np.concatenate([np.arange(slot / 8, end + slot, slot / 4), np.array(edges) - 1e-10,
                                      np.array(edges) + 1e-10, [0.0]]))
    plates = []
    for side, steps, rate in (("p", steps_p, drift[0]), ("n", steps_n, drift[1])):
        plate = held + rate * times
        for index, step in enumerate(steps):
            edge = blocks.weight_edge(side, index)
            plate = plate + np.where((times > edge) & (times < edge + slot), step, 0.0)
        plates.append(plate)
    return np.column_stack([times, plates[0], plates[1], np.full(len(times), reference)])


def test_weight_steps_give_back_known_steps_through_drift():
    steps_n = STEPS.copy()
    steps_n[7] *= 0.98
    result = blocks.weight_steps(weights_waveform(steps_n=steps_n), VCM, VREF)
    assert result["step_p"] == pytest.approx(STEPS, rel=1e-9)
    assert result["step_n"] == pytest.approx(steps_n, rel=1e-9)
    assert result["reference"] == pytest.approx(VREF)


def test_weight_steps_fail_on_a_weight_that_did_not_rise():
    steps = STEPS.copy()
    steps[10] = 0.0
    with pytest.raises(logs.RunError, match="CTRL0 on side N raised its top plate by 0.000 mV"):
        blocks.weight_steps(weights_waveform(steps_n=steps), VCM, VREF)


def test_weight_steps_fail_on_a_short_run_or_wrong_levels():
    waveform = weights_waveform()
    with pytest.raises(logs.RunError, match="waveform covers"):
        blocks.weight_steps(waveform[: len(waveform) // 2], VCM, VREF)
    with pytest.raises(logs.RunError, match="VREF at the arrays"):
        blocks.weight_steps(weights_waveform(reference=1.1), VCM, VREF)
    with pytest.raises(logs.RunError, match="P top plate holds 0.3000 V"):
        blocks.weight_steps(weights_waveform(held=0.3), VCM, VREF)
