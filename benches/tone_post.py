"""Worst code error of the tone bench against its fitted sine."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import fit, logs  # noqa: E402

SAMPLES = 16


def main():
    codes = logs.codes(logs.read_log(logs.run_folder() / "run.log"))
    # the first code is the start-up conversion, before the tone's period begins
    if len(codes) < SAMPLES + 1:
        raise logs.RunError(f"{len(codes)} codes in the log, {SAMPLES + 1} expected")
    record = codes[1:SAMPLES + 1]
    amplitude, _, offset, residuals = fit.sine_fit(record, 1)
    print("tone_codes = " + str(len(record)) + "  " + " ".join(map(str, record)))
    print(f"tone_amplitude_lsb = {amplitude:.3f}")
    print(f"tone_offset_lsb = {offset:.3f}")
    print(f"max_error_lsb = {abs(residuals).max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"tone_post: {error}")
