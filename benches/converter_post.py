"""Endpoint figures of the converter bench from its run log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import fit, logs  # noqa: E402

CONVERSIONS = 7


def main():
    text = logs.read_log(logs.run_folder() / "run.log")
    codes = logs.codes(text)
    inputs = logs.values(text, [f"vin_s{n}" for n in range(CONVERSIONS)])
    if len(codes) < CONVERSIONS:
        raise logs.RunError(f"{len(codes)} codes in the log, {CONVERSIONS} expected")
    codes = codes[:CONVERSIONS]

    # endpoint line through the +-95% codes
    line = fit.endpoint_line(inputs[1:3], codes[1:3])
    errors = fit.endpoint_errors(inputs, codes, line)
    for n, (volts, code, error) in enumerate(zip(inputs, codes, errors)):
        print(f"code_{n} = {code}  input {volts:+.4f} V, error {error:+.3f} LSB")
    print(f"dc_error_lsb = {max(abs(errors[1:])):.4f}")
    print(f"startup_error_lsb = {abs(errors[0]):.4f}")
    print(f"offset_lsb = {fit.offset_lsb(line):.4f}")
    print(f"gain_error_pct = {fit.gain_error_pct(line):.4f}")
    print(f"range_margin_lsb = {fit.range_margin_lsb(codes[1:3]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"converter_post: {error}")
