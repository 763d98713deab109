"""Remaining DAC error at each firing instant of the self-timed loop, against its tolerance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import LSB_V, logs  # noqa: E402

# error tolerated at comparisons 2 to 12 (V on the top plates); 11 and 12 tolerate none
TOLERANCE = {2: 104e-3, 3: 57e-3, 4: 34e-3, 5: 20e-3, 6: 10.5e-3, 7: 5.9e-3, 8: 3.5e-3,
             9: 2.3e-3, 10: 1.2e-3, 11: 0.0, 12: 0.0}


def main():
    text = logs.read_log(logs.run_folder() / "run.log")
    worst_fraction, worst_comparison, worst_zero = 0.0, None, 0.0
    for comparison, tolerance in TOLERANCE.items():
        fire, step, fired, settled = logs.values(
            text, [f"fire{comparison}", f"step{comparison}", f"fired{comparison}", f"settled{comparison}"])
        error = abs(fired - settled)
        delay = (fire - step) * 1e9
        if tolerance > 0:
            fraction = error / tolerance
            print(f"comparison {comparison}: fired {delay:.1f} ns after its step, error {error * 1e3:.3f} mV, "
                  f"{fraction:.3f} of {tolerance * 1e3:.1f} mV")
            if fraction > worst_fraction:
                worst_fraction, worst_comparison = fraction, comparison
        else:
            print(f"comparison {comparison}: fired {delay:.1f} ns after its step, error {error * 1e3:.3f} mV, "
                  f"{error / LSB_V:.3f} LSB")
            worst_zero = max(worst_zero, error / LSB_V)
    print(f"settle_fraction = {worst_fraction:.4f}")
    print(f"settle_comparison = {worst_comparison}")
    print(f"settle_zero_lsb = {worst_zero:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"settling_post: {error}")
