#!/usr/bin/env python3
"""Agreement bench: the converter bench's six DC inputs on the transistors and on the model, same corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_parameters  # noqa: E402
from sarmeas import blocks, logs  # noqa: E402
from sarmodel import model  # noqa: E402

# the converter bench's start-up conversion, then its six DC inputs
CONVERSIONS = 7


def main():
    settings = model_parameters.environment()
    folder = Path(settings["dir"])

    decks = model_parameters.block_decks(folder, settings["header"], settings["netlist"], extra=("converter",))
    shared = model_parameters.shared_runs(folder)
    texts, restarted = blocks.run_decks(decks.values(), shared)
    texts = dict(zip(decks, texts))
    measured = model_parameters.read_runs(folder, texts, settings)
    parameters, report, _ = model_parameters.build(settings, measured)

    # transistors
    codes = logs.codes(texts["converter"])
    inputs = logs.values(texts["converter"], [f"vin_s{n}" for n in range(CONVERSIONS)])
    if len(codes) < CONVERSIONS:
        raise logs.RunError(f"{len(codes)} codes in the converter's log, {CONVERSIONS} expected")
    transistor = np.array(codes[1:CONVERSIONS])
    differential = np.array(inputs[1:CONVERSIONS])

    # model, nominal arrays and no noise, as the transistor run
    zero = np.zeros(model.COMPARISONS)
    predicted = model.convert(parameters, parameters.vcm + differential / 2, parameters.vcm - differential / 2,
                              zero, zero)

    for name in ("alpha_p", "alpha_n", "alpha_element_sum", "weight_disagreements"):
        print(f"{name} = {report[name]:.6g}")
    for n, (volts, seen, expected) in enumerate(zip(differential, transistor, predicted), start=1):
        print(f"input_{n} = {volts:+.4f}  transistors {seen}, model {expected}, gap {expected - seen:+d}")
    print(f"deadlock_restarts = {restarted}")
    # block runs copied from the other bench's identical runs at this corner, by name
    print(f"block_runs_copied = {len(shared.copied)}  {' '.join(shared.copied) or 'none'}")
    print(f"code_gap_lsb = {np.max(np.abs(predicted - transistor)):.0f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"agreement: {error}")
