"""Post scripts of the self-timed configuration, on logs written here."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def converter_log(times, codes, slot_ns=750):
    lines = [f"sar_ctrl: time_ns={time:.3f} code={code}" for time, code in zip(times, codes)]
    inputs = [1.14, -1.14, 0.684, -0.684, 0.228, -0.228]
    lines += [f"vin_s{n + 1} = {volts}" for n, volts in enumerate(inputs)]
    lines.append(f"slot_ns = {slot_ns}")
    return "\n".join(lines) + "\n"


def test_converter_without_startup(tmp_path):
    times = [2500.8 + 1250 * n for n in range(6)]
    (tmp_path / "run.log").write_text(converter_log(times, [1007, 16, 809, 214, 611, 412]))
    result = run_post("converter_post.py", tmp_path, "--no-startup")
    assert result.returncode == 0, result.stderr
    assert "dc_error_lsb = 0.4000" in result.stdout
    assert "startup_error_lsb" not in result.stdout
    assert "frame_ns = 1250" in result.stdout


def test_converter_slot_must_fit_the_controllers_frame(tmp_path):
    times = [2500.8 + 1250 * n for n in range(6)]
    (tmp_path / "run.log").write_text(converter_log(times, [1007, 16, 809, 214, 611, 412], slot_ns=625))
    result = run_post("converter_post.py", tmp_path, "--no-startup")
    assert result.returncode != 0
    assert "does not fit" in result.stderr


def test_converter_uneven_frames_fail(tmp_path):
    times = [2500.8, 3750.8, 5000.8, 6250.8, 7600.8, 8850.8]
    (tmp_path / "run.log").write_text(converter_log(times, [1007, 16, 809, 214, 611, 412]))
    result = run_post("converter_post.py", tmp_path, "--no-startup")
    assert result.returncode != 0
    assert "uneven" in result.stderr


def settling_log(errors_mv):
    lines = []
    for comparison, error in zip(range(2, 13), errors_mv):
        step = 2e-6 + (comparison - 2) * 1e-6
        lines += [f"fire{comparison} = {step + 22e-9}", f"step{comparison} = {step}",
                  f"fired{comparison} = {0.1 + error * 1e-3}", f"settled{comparison} = 0.1"]
    return "\n".join(lines) + "\n"


def test_settling_fraction_and_worst_comparison(tmp_path):
    errors = [10.4, 2.0, 1.0, 0.5, 0.2, 2.95, 0.1, 0.1, 0.05, 0.0234, 0.0]
    (tmp_path / "run.log").write_text(settling_log(errors))
    result = run_post("settling_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "settle_fraction = 0.5000" in result.stdout
    assert "settle_comparison = 7" in result.stdout
    assert "settle_zero_lsb = 0.0100" in result.stdout


@pytest.mark.parametrize("value", ["nan", "garbled"])
def test_settling_garbled_measure_fails(tmp_path, value):
    text = settling_log([1.0] * 11).replace("fired5 = ", f"fired5 = {value} #")
    (tmp_path / "run.log").write_text(text)
    result = run_post("settling_post.py", tmp_path)
    assert result.returncode != 0
