#!/usr/bin/env python3
"""Comparator noise from the .noise run, cross-checked against the integration charge (an estimate)."""

import math
import os
import sys
from pathlib import Path

# The post script starts from the project root, but Python puts benches/ on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import logs  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The cross-check takes gamma from the .noise density at the band edge, so the two figures
# differ only by the flicker noise inside the band and by the transient tail current
# against the current at the .noise bias. Both stay within about 15% when the bias and the
# bandwidth are right. A band cut at the wrong frequency is off by sqrt(f_wrong/f_right),
# for example 1.8 for a run stopped at 1 GHz instead of 3.3 GHz, so a factor of 1.3 either
# way separates the two.
TOLERANCE = 1.3

NAMES = ["id", "gm", "tint", "qint", "noise_rms", "density"]
CASES = {"high": "1.18 V", "low": "0.6 V"}


def main():
    text = logs.read_log(logs.run_folder() / "run.log")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise logs.RunError("SIGNOFF_TEMP is not set")
    thermal_voltage = BOLTZMANN * (float(temperature) + 273.15) / CHARGE

    noise = {}
    for case, common_mode in CASES.items():
        wanted = [f"{name}_{case}" for name in NAMES]
        drain_current, gm, tint, qint, noise_rms, density = logs.values(text, wanted)
        if min(drain_current, gm, tint, qint, noise_rms, density) <= 0:
            raise logs.RunError(f"non-positive bias, time, charge or noise at {common_mode} CM: " + ", ".join(
                f"{name} = {value:g}" for name, value in zip(wanted, (drain_current, gm, tint, qint, noise_rms, density))))

        # slope factor from gm/ID, gamma from the white floor at the band edge
        slope = 1 / (thermal_voltage * gm / drain_current)
        gamma = density ** 2 * gm / (8 * BOLTZMANN * (float(temperature) + 273.15))
        check = 2 * thermal_voltage * math.sqrt(gamma * slope * CHARGE / qint)

        print(f"noise_{case}_cm_mv = {noise_rms * 1e3:.5g}")
        print(f"check_{case}_cm_mv = {check * 1e3:.5g}")
        print(f"qint_{case}_cm_fc = {qint * 1e15:.5g}")
        print(f"tint_{case}_cm_ns = {tint * 1e9:.5g}")
        print(f"gm_over_id_{case}_cm = {gm / drain_current:.5g}")
        print(f"gamma_{case}_cm = {gamma:.4g}")

        ratio = noise_rms / check
        if not 1 / TOLERANCE <= ratio <= TOLERANCE:
            raise logs.RunError(f".noise gives {noise_rms * 1e3:.4g} mV and the charge formula {check * 1e3:.4g} mV at "
                                f"{common_mode} CM, a ratio of {ratio:.3g} outside 1/{TOLERANCE} to {TOLERANCE}")
        noise[case] = noise_rms

    print(f"noise_mv = {max(noise.values()) * 1e3:.5g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"comparator_noise_post: {error}")
