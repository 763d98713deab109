"""Sampler bench: SFDR of the held differential samples and the hold droop of one plate."""

import sys
from pathlib import Path

import numpy as np

# The post script starts from the project root, but Python puts benches/ on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import LSB_V, logs  # noqa: E402
from sarmeas.spectrum import sfdr_db  # noqa: E402

CONVERSION_S = 2e-6
READ_OFFSET_S = 1e-6
SAMPLES = 128
SIGNAL_BIN = 61
DROOP_START_S = 0.7e-6
DROOP_HOLD_S = 1.5e-6


def main():
    folder = logs.run_folder()

    tone = logs.read_waveform(folder / "sampler_tone.txt", ["time", "v(xcore.topp)", "v(xcore.topn)"])
    times = np.arange(SAMPLES) * CONVERSION_S + READ_OFFSET_S
    held = logs.values_at(tone, 1, times) - logs.values_at(tone, 2, times)
    sfdr = sfdr_db(held, signal_bin=SIGNAL_BIN)

    print(f"sfdr_db = {sfdr:.2f}")
    if "--tone-only" in sys.argv[1:]:
        return

    droop = logs.read_waveform(folder / "sampler_droop.txt", ["time", "v(xcore.topp)"])
    start, end = logs.values_at(droop, 1, [DROOP_START_S, DROOP_START_S + DROOP_HOLD_S])
    if start < 1.0:
        raise logs.RunError(f"the raised plate sits at {start:.3f} V, so the droop run did not raise it")

    print(f"droop_lsb = {abs(end - start) / LSB_V:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"sampler_post: {error}")
