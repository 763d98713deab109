"""Array settling bench: top-plate error at the comparison after each step, against its value 1 us on."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import logs  # noqa: E402

# cdac_step.sp: the CTRL10, CTRL9, CTRL7 and CTRL5 steps leave the source at these rising edges
STEPS_S = (250e-9, 1375e-9, 2500e-9, 3625e-9)
STEP_UNITS = (423, 256, 84, 28)
# The reference is read at the same phase eight clocks later, when the step is 1 us old.
LATER_CLOCKS = 8


def falling_edges(waveform, column, threshold):
    """Instants at which a column falls through threshold, interpolated."""
    time, value = waveform[:, 0], waveform[:, column]
    above = value > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (value[index] - threshold) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling(waveform, steps=STEPS_S, units=STEP_UNITS, later=LATER_CLOCKS):
    """Worst error (V) of TOP at the first comparison after each step against the reading
    `later` comparisons on, the steps (V) and the reference voltage.

    Columns: time, TOP, the clock source, VREF's source. A comparison starts where the clock
    source falls through half its swing.
    """
    reference = float(np.median(waveform[:, 3]))
    swing = float(waveform[:, 2].max())
    if swing < 1.0:
        raise logs.RunError(f"the clock source peaks at {swing:.3f} V, so it never ran")
    edges = falling_edges(waveform, 2, swing / 2)
    errors, sizes = [], []
    for start, count in zip(steps, units):
        after = edges[edges > start]
        if len(after) <= later:
            raise logs.RunError(f"the run ends before {later} comparisons follow the step at {start * 1e9:.0f} ns")
        before = logs.values_at(waveform, 1, [start])[0]
        first, final = logs.values_at(waveform, 1, [after[0], after[later]])
        expected = count * reference / 1024
        if final - before < 0.5 * expected:
            raise logs.RunError(f"the {count}-unit step at {start * 1e9:.0f} ns moved TOP by "
                                f"{(final - before) * 1e3:.2f} mV, not near {expected * 1e3:.1f} mV")
        errors.append(first - final)
        sizes.append(final - before)
    return np.array(errors), np.array(sizes), reference


def main():
    folder = logs.run_folder()
    waveform = logs.read_waveform(folder / "cdac_step.txt", ["time", "v(top)", "v(clk_in)", "v(vrefs)"],
                                  least_rows=1000)
    errors, sizes, reference = settling(waveform)
    lsb = 2 * reference / 1024
    for count, error, size in zip(STEP_UNITS, errors, sizes):
        print(f"error_{count}_lsb = {error / lsb:+.5f}")
        print(f"step_{count}_mv = {size * 1e3:.4f}")
    print(f"settle_lsb = {np.max(np.abs(errors)) / lsb:.5f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"cdac_step_post: {error}")
