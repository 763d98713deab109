"""Core weights bench: each switched weight's step on its top plate against the controller's weight.

The deck is the model's weights run (model_weights.sp): each CTRL input of the core is raised
alone in a slot of its own. Each side's steps are scaled so that they add up to the controller's
switched weights, which removes the side's gain, and a weight's error is then its scaled step less
the controller's weight, in units. A unit is the array's total over 1023 units, within 0.1% of
an LSB, and an error of e units moves the code edges where that weight switches by e LSB.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarmeas import blocks, logs  # noqa: E402
from sarmodel import model, netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def weight_errors(steps, digital):
    """Scaled weights and their errors (units) against the controller's switched weights."""
    weights = model.measured_weights(steps, digital)
    return weights, weights - np.asarray(digital, float)


def main():
    folder = logs.run_folder()
    try:
        vcm, vref = float(os.environ["SIGNOFF_VCM"]), float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        raise logs.RunError(f"not set: {missing}")
    waveform = logs.read_waveform(folder / "model_weights.txt",
                                  ["time", "v(xcore.topp)", "v(xcore.topn)", "v(vref)"], least_rows=100)
    measured = blocks.weight_steps(waveform, vcm, vref)
    digital = netlist.read_rtl_weights((ROOT / "rtl" / "sar_ctrl.sv").read_text())

    worst = 0.0
    for side in netlist.SIDES:
        weights, errors = weight_errors(measured[f"step_{side}"], digital)
        for label, weight, error in zip(digital, weights, errors):
            print(f"weight_{side}_{label} = {weight:.3f}  error {error:+.3f}")
        worst = max(worst, float(np.max(np.abs(errors))))
    print(f"weight_error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"core_weights_post: {error}")
