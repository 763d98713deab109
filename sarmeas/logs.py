"""Codes and measures read back from an ngspice run log."""

import math
import re
from pathlib import Path

CODE_LINE = re.compile(r"^sar_ctrl: time_ns=([-+0-9.eE]+) code=(\d+)\s*$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no run log at {path}")
    return path.read_text(errors="replace")


def codes(text):
    """CODE values in the order the controller registered them."""
    found = [int(code) for _, code in CODE_LINE.findall(text)]
    if any(code > 1023 for code in found):
        raise ValueError(f"a code outside 0 to 1023 in the log: {max(found)}")
    return found


def values(text, names):
    """The last value printed as 'name = number' for each name; a missing or unparsed one is an error."""
    found = []
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise ValueError(f"{name} is not in the log")
        if not re.fullmatch(NUMBER, matches[-1]) or not math.isfinite(float(matches[-1])):
            raise ValueError(f"{name} = {matches[-1]} is not a number")
        found.append(float(matches[-1]))
    return found
