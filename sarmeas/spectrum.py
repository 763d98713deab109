"""SFDR and SNDR of a coherently sampled record, with no window."""

import numpy as np


def _powers(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError(f"a spectrum needs a 1-D record of at least 8 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a finite number")
    powers = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    powers[0] = 0.0
    return powers


def _signal_bin(powers, signal_bin):
    if not powers.any():
        raise ValueError("the record has no signal")
    found = int(np.argmax(powers)) if signal_bin is None else int(signal_bin)
    if not 0 < found < len(powers):
        raise ValueError(f"signal bin {found} is outside 1 to {len(powers) - 1}")
    if powers[found] == 0:
        raise ValueError("the record has no signal")
    return found


def sfdr_db(samples, signal_bin=None):
    """Signal power over the largest other bin, DC excluded. The signal bin defaults to the largest."""
    powers = _powers(samples)
    signal = _signal_bin(powers, signal_bin)
    spurs = np.delete(powers, signal)
    return float(10 * np.log10(powers[signal] / max(spurs.max(), 1e-300)))


def sndr_db(samples, signal_bin=None):
    """Signal power over the sum of every other bin, DC excluded."""
    powers = _powers(samples)
    signal = _signal_bin(powers, signal_bin)
    rest = powers.sum() - powers[signal]
    return float(10 * np.log10(powers[signal] / max(rest, 1e-300)))
