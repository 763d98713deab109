import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cdac_step_post  # noqa: E402
from sarmeas import logs  # noqa: E402

CLOCK_S = 125e-9
STEPS_S = (250e-9, 1375e-9)
UNITS = (423, 256)
VREF = 1.2


def waveform(tau_s, steps=STEPS_S, units=UNITS, end_s=2.6e-6, kick_v=0.0):
    """TOP settling exponentially after each step, a clock source with falling edges at
    62.5 ns past each multiple of 125 ns, and a flat VREF. kick_v is a charge left on TOP at
    every comparison, which moves the first reading and the reference alike."""
    time = np.linspace(0, end_s, 260001)
    top = np.full_like(time, 0.6)
    for start, count in zip(steps, units):
        after = time > start
        top[after] += count * VREF / 1024 * (1 - np.exp(-(time[after] - start) / tau_s))
    phase = np.mod(time, CLOCK_S)
    clock = np.where(phase < 62.5e-9, 1.8, 0.0)
    top += kick_v * np.floor((time + CLOCK_S - 62.5e-9) / CLOCK_S)
    return np.column_stack([time, top, clock, np.full_like(time, VREF)])


def test_error_of_a_known_settling():
    tau = 10e-9
    errors, sizes, reference = cdac_step_post.settling(waveform(tau), STEPS_S, UNITS)
    expected = -np.array(UNITS) * VREF / 1024 * np.exp(-62.5e-9 / tau)
    assert reference == pytest.approx(VREF)
    assert errors == pytest.approx(expected, rel=0.02)
    assert sizes == pytest.approx(np.array(UNITS) * VREF / 1024, rel=1e-4)


def test_slower_step_reads_larger():
    fast, _, _ = cdac_step_post.settling(waveform(5e-9), STEPS_S, UNITS)
    slow, _, _ = cdac_step_post.settling(waveform(12e-9), STEPS_S, UNITS)
    assert np.max(np.abs(slow)) > 100 * np.max(np.abs(fast))


def test_kick_at_every_comparison_counts_between_readings():
    errors, _, _ = cdac_step_post.settling(waveform(1e-9, kick_v=1e-5), STEPS_S, UNITS)
    assert errors == pytest.approx([-8e-5, -8e-5], rel=0.01)


def test_step_that_never_came_fails():
    with pytest.raises(logs.RunError, match="moved TOP"):
        cdac_step_post.settling(waveform(5e-9, units=(423, 0)), STEPS_S, UNITS)


def test_run_too_short_fails():
    with pytest.raises(logs.RunError, match="run ends"):
        cdac_step_post.settling(waveform(5e-9, end_s=1.9e-6), STEPS_S, UNITS)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logs.RunError, match="missing"):
        cdac_step_post.main()
