"""Sampler bench: SFDR of the held differential samples and the hold droop of one plate."""

import os
import sys
from pathlib import Path

import numpy as np

# The post script starts from the project root, but Python puts benches/ on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import LSB_V  # noqa: E402
from sarmeas.spectrum import sfdr_db  # noqa: E402

CONVERSION_S = 2e-6
READ_OFFSET_S = 1e-6
SAMPLES = 128
SIGNAL_BIN = 61
DROOP_START_S = 0.7e-6
DROOP_HOLD_S = 1.5e-6


def fail(message):
    print(f"sampler_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        fail(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != columns:
            fail(f"{path} has header {header}, expected {columns}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                fail(f"{path} line {number} is not numeric: {line.strip()!r}")
            if len(values) != len(columns):
                fail(f"{path} line {number} has {len(values)} columns, expected {len(columns)}")
            rows.append(values)
    data = np.array(rows)
    if len(data) < 2:
        fail(f"{path} holds {len(data)} rows")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        fail(f"{path} has a time column that does not rise")
    return data


def values_at(data, column, times):
    time = data[:, 0]
    if times[0] < time[0] or times[-1] > time[-1]:
        fail(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
             f"the samples need {times[0]:.4g} to {times[-1]:.4g} s")
    return np.interp(times, time, data[:, column])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    tone = read_waveform(folder / "sampler_tone.txt", ["time", "v(topp)", "v(topn)"])
    times = np.arange(SAMPLES) * CONVERSION_S + READ_OFFSET_S
    held = values_at(tone, 1, times) - values_at(tone, 2, times)
    try:
        sfdr = sfdr_db(held, signal_bin=SIGNAL_BIN)
    except ValueError as error:
        fail(f"no SFDR from the held samples: {error}")

    droop = read_waveform(folder / "sampler_droop.txt", ["time", "v(topp)"])
    start, end = values_at(droop, 1, np.array([DROOP_START_S, DROOP_START_S + DROOP_HOLD_S]))
    if start < 1.0:
        fail(f"the raised plate sits at {start:.3f} V, so the droop run did not raise it")

    print(f"sfdr_db = {sfdr:.2f}")
    print(f"droop_lsb = {abs(end - start) / LSB_V:.4f}")


if __name__ == "__main__":
    main()
