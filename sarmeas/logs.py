"""Codes, measures and waveforms read back from an ngspice run."""

import math
import os
import re
from pathlib import Path

import numpy as np

CODE_LINE = re.compile(r"^sar_ctrl: time_ns=([-+0-9.eE]+) code=(\d+)\s*$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(ValueError):
    """A run's output is missing, short or garbled."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no run log at {path}")
    return path.read_text(errors="replace")


def codes(text):
    """CODE values in the order the controller registered them."""
    found = [int(code) for _, code in CODE_LINE.findall(text)]
    if any(code > 1023 for code in found):
        raise RunError(f"a code outside 0 to 1023 in the log: {max(found)}")
    return found


def values(text, names):
    """The last value printed as 'name = number' for each name.

    A name that is missing, or printed even once with something other than a finite number,
    is an error, so a measure that failed on one pass cannot hide behind a later one.
    """
    found = []
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise RunError(f"{name} is not in the log")
        for match in matches:
            if not re.fullmatch(NUMBER, match) or not math.isfinite(float(match)):
                raise RunError(f"{name} = {match} is not a number")
        found.append(float(matches[-1]))
    return found


def read_waveform(path, columns, least_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if [name.lower() for name in header] != columns:
            raise RunError(f"{path} has header {header}, expected {columns}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise RunError(f"{path} line {number} is not numeric: {line.strip()!r}") from None
            if len(row) != len(columns):
                raise RunError(f"{path} line {number} has {len(row)} columns, expected {len(columns)}")
            rows.append(row)
    data = np.array(rows).reshape(-1, len(columns))
    if len(data) < least_rows:
        raise RunError(f"{path} holds {len(data)} rows, at least {least_rows} expected")
    if not np.all(np.isfinite(data)):
        raise RunError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path} has a time column that does not rise")
    return data


def values_at(data, column, times):
    """A waveform column interpolated at the given times, which must lie inside the run."""
    time = data[:, 0]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise RunError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, "
                       f"the samples need {times.min():.4g} to {times.max():.4g} s")
    return np.interp(times, time, data[:, column])
