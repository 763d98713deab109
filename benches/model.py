#!/usr/bin/env python3
"""Model bench: block runs at this corner, then the tone and the transfer of 40 fixed mismatch seeds."""

import dataclasses
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import model_parameters  # noqa: E402
from sarmeas import CODES, LSB_V, blocks, logs  # noqa: E402
from sarmodel import model  # noqa: E402

SEEDS = range(40)
# transitions near the +-95% inputs
LOW_CODE, HIGH_CODE = 14, 1010


def endpoint_spread(parameters):
    """Untrimmed offset (LSB) and gain error (%) of each seed's arrays, from its noiseless transitions.

    The endpoint line runs through the transitions into the codes near the +-95% inputs, where
    the transition into code c sits at c - 0.5, so that a spread far below one code still shows.
    """
    offsets, gains = [], []
    for seed in SEEDS:
        eps_p, eps_n = model.draw_mismatch(parameters, np.random.default_rng(seed))
        edges = model.code_edges(parameters, eps_p, eps_n)
        low, high = edges[LOW_CODE - 1], edges[HIGH_CODE - 1]
        if not np.all(np.isfinite([low, high])):
            raise logs.RunError(f"seed {seed}: the transition into code {LOW_CODE} or {HIGH_CODE} "
                                f"lies outside the input range")
        codes_per_volt = (HIGH_CODE - LOW_CODE) / (high - low)
        offsets.append(LOW_CODE - 0.5 - low * codes_per_volt - (CODES - 1) / 2)
        gains.append((codes_per_volt * LSB_V - 1) * 100)
    return np.array(offsets), np.array(gains)


def main():
    started = time.time()
    settings = model_parameters.environment()
    folder = Path(settings["dir"])

    decks = model_parameters.block_decks(folder, settings["header"], settings["netlist"])
    shared = model_parameters.shared_runs(folder)
    texts, restarted = blocks.run_decks(decks.values(), shared)
    texts = dict(zip(decks, texts))
    measured = model_parameters.read_runs(folder, texts, settings)
    parameters, report, tables = model_parameters.build(settings, measured)
    simulated = time.time()

    # kept beside the run for the datasheet's plots
    record = {"parameters": dataclasses.asdict(parameters), "report": report}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1, default=float))

    run = model.run_seeds(parameters, SEEDS)

    # parameters first, so that a reader sees what the figures rest on
    for name, value in report.items():
        if name != "top_coupling_ff":
            print(f"{name} = {value:.6g}")
    for name, value, units in tables["weights"]:
        print(f"{name} = {value:.3f}  units {units}")
    net = tables["top_coupling_net"]
    where = f"{net} to {tables['top_coupling_plate']}" if net else "none"
    print(f"top_coupling_ff = {report['top_coupling_ff']:.4f}  net {where}")
    for cm, noise, offset in zip(measured["comparator_cm_v"], measured["comparator_noise_v"],
                                 measured["comparator_offset_v"]):
        label = f"{cm:.2f}".replace(".", "v")
        print(f"comparator_noise_estimate_{label}_cm_mv = {noise * 1e3:.4g}")
        print(f"comparator_offset_{label}_cm_mv = {offset * 1e3:.4g}")
    offsets, gains = endpoint_spread(parameters)
    print(f"arrays_offset_mean_lsb = {offsets.mean():.3f}")
    print(f"arrays_offset_std_lsb = {offsets.std(ddof=1):.3f}")
    print(f"arrays_gain_error_mean_pct = {gains.mean():.4f}")
    print(f"arrays_gain_error_std_pct = {gains.std(ddof=1):.4f}")
    worst = max(range(len(SEEDS)), key=lambda index: run.seed_dnl_lsb[index])
    print(f"worst_dnl_seed = {list(SEEDS)[worst]}")
    print(f"lowest_sndr_db = {min(run.seed_sndr_db):.3f}")
    print(f"block_runs_s = {simulated - started:.1f}")
    print(f"deadlock_restarts = {restarted}")
    # block runs copied from the other bench's identical runs at this corner, by name
    print(f"block_runs_copied = {len(shared.copied)}  {' '.join(shared.copied) or 'none'}")
    print(f"model_s = {time.time() - simulated:.1f}")

    print(f"sndr_db = {run.sndr_db:.3f}")
    print(f"dnl_lsb = {run.dnl_lsb:.4f}")
    print(f"missing_codes = {run.missing_codes}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"model: {error}")
