"""Endpoint figures of the converter bench from its run log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import fit, logs  # noqa: E402

CONVERSIONS = 7


def main():
    # The self-timed deck has no start-up conversion: its first frame converts the +95% input.
    first = 1 if "--no-startup" in sys.argv[1:] else 0
    text = logs.read_log(logs.run_folder() / "run.log")
    codes = logs.codes(text)
    inputs = logs.values(text, [f"vin_s{n}" for n in range(first, CONVERSIONS)])
    if len(codes) < CONVERSIONS - first:
        raise logs.RunError(f"{len(codes)} codes in the log, {CONVERSIONS - first} expected")
    codes = [None] * first + codes[:CONVERSIONS - first]
    inputs = [None] * first + inputs

    # The frame is read from the controller's own log. The self-timed deck sizes its slot from its
    # own clock count, which must be the controller's.
    times = [float(time) for time, _ in logs.CODE_LINE.findall(text)][:CONVERSIONS - first]
    intervals = [later - earlier for earlier, later in zip(times, times[1:])]
    frame_ns = round(sorted(intervals)[len(intervals) // 2])
    if any(abs(interval - frame_ns) > 1 for interval in intervals):
        raise logs.RunError(f"codes registered at uneven intervals: {[round(i, 1) for i in intervals]} ns")
    if "slot_ns" in text:
        slot_ns = logs.values(text, ["slot_ns"])[0]
        if abs(slot_ns + 500 - frame_ns) > 0.5:
            raise logs.RunError(f"the deck's slot of {slot_ns:g} ns does not fit the controller's "
                                f"{frame_ns:g} ns frame after 500 ns of sampling")

    # endpoint line through the +-95% codes
    line = fit.endpoint_line(inputs[1:3], codes[1:3])
    errors = fit.endpoint_errors(inputs[first:], codes[first:], line)
    for n, volts, code, error in zip(range(first, CONVERSIONS), inputs[first:], codes[first:], errors):
        print(f"code_{n} = {code}  input {volts:+.4f} V, error {error:+.3f} LSB")
    print(f"dc_error_lsb = {max(abs(errors[1 - first:])):.4f}")
    if not first:
        print(f"startup_error_lsb = {abs(errors[0]):.4f}")
    print(f"offset_lsb = {fit.offset_lsb(line):.4f}")
    print(f"gain_error_pct = {fit.gain_error_pct(line):.4f}")
    print(f"range_margin_lsb = {fit.range_margin_lsb(codes[1:3]):.1f}")
    print(f"frame_ns = {frame_ns:g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"converter_post: {error}")
