#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's model and tone folders (make plots)."""

import argparse
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from sarmeas import CODES, FULL_SCALE_V, fit, logs, spectrum  # noqa: E402
from sarmodel import model  # noqa: E402

LIMITS = ROOT / "signoff" / "sar_adc.limits.toml"
DEFAULT_SPEC = ROOT / "build" / "signoff" / "sar_adc" / "spec"
DEFAULT_OUT = ROOT / "doc" / "plots"

SEEDS = list(model_bench.SEEDS)
SAMPLE_RATE_HZ = 500e3
TONE_CODES = 16
MODEL_FIGURES = ["sndr_db", "dnl_lsb", "missing_codes", "lowest_sndr_db", "worst_dnl_seed"]
TONE_FIGURES = ["tone_amplitude_lsb", "tone_offset_lsb", "max_error_lsb"]

FIGURE_SIZE = (6, 3.5)
DPI = 100
TITLE_SIZE = 9
FLOOR_DBFS = -120
STYLE = {"font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


@dataclasses.dataclass
class Corner:
    name: str
    parameters: model.Parameters
    figures: dict


# Reading the runs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise logs.RunError(f"{path} is missing")
    return path.read_text(errors="replace")


def logged(path, names):
    text = read_text(path)
    try:
        return dict(zip(names, logs.values(text, names)))
    except logs.RunError as error:
        raise logs.RunError(f"{path}: {error}") from None


def _value(value, where):
    def number(item):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise logs.RunError(f"{where} holds {item!r}, not a finite number")
        return item

    if isinstance(value, list):
        return tuple(number(item) for item in value)
    return number(value)


def _build(cls, record, where):
    """A dataclass from its asdict record, every field present and no other."""
    if not isinstance(record, dict):
        raise logs.RunError(f"{where} is not a JSON object")
    names = [field.name for field in dataclasses.fields(cls)]
    missing = [name for name in names if name not in record]
    if missing:
        raise logs.RunError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(record) - set(names))
    if unknown:
        raise logs.RunError(f"{where} has unknown fields {', '.join(unknown)}")
    values = {}
    for name in names:
        if cls is model.Parameters and name in ("p", "n"):
            values[name] = _build(model.Side, record[name], f"{where}.{name}")
        elif cls is model.Parameters and name == "comparator":
            values[name] = _build(model.Comparator, record[name], f"{where}.{name}")
        else:
            values[name] = _value(record[name], f"{where}.{name}")
    try:
        return cls(**values)
    except (TypeError, ValueError) as error:
        raise logs.RunError(f"{where}: {error}") from None


def read_parameters(path):
    """The model's Parameters as benches/model.py wrote them to model_parameters.json."""
    try:
        record = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise logs.RunError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or "parameters" not in record:
        raise logs.RunError(f"{path} has no parameters")
    return _build(model.Parameters, record["parameters"], f"{path}: parameters")


def read_corner(spec, name):
    folder = Path(spec) / "model" / name
    figures = logged(folder / "command.log", MODEL_FIGURES)
    if figures["worst_dnl_seed"] not in SEEDS:
        raise logs.RunError(f"{folder / 'command.log'}: worst_dnl_seed = {figures['worst_dnl_seed']:g} "
                            f"is not one of seeds {SEEDS[0]} to {SEEDS[-1]}")
    figures["worst_dnl_seed"] = int(figures["worst_dnl_seed"])
    return Corner(name, read_parameters(folder / "model_parameters.json"), figures)


def read_tone(path):
    """The tone's 16 codes and its logged fit, checked against a fresh fit of the same codes."""
    text = read_text(path)
    lines = re.findall(r"(?m)^tone_codes\b.*$", text)
    if len(lines) != 1:
        raise logs.RunError(f"{path} holds {len(lines)} tone_codes lines, one expected")
    match = re.fullmatch(r"tone_codes\s*=\s*(\d+)((?:\s+\d+)+)\s*", lines[0])
    if not match:
        raise logs.RunError(f"{path}: tone_codes line is not a count and whole codes: {lines[0]!r}")
    count, codes = int(match[1]), [int(code) for code in match[2].split()]
    if count != TONE_CODES or len(codes) != count:
        raise logs.RunError(f"{path}: tone_codes gives {count} and lists {len(codes)} codes, "
                            f"{TONE_CODES} expected")
    if max(codes) > CODES - 1:
        raise logs.RunError(f"{path}: tone code {max(codes)} is outside 0 to {CODES - 1}")
    figures = logged(path, TONE_FIGURES)

    amplitude, phase, offset, residuals = fit.sine_fit(codes, 1)
    refit = {"tone_amplitude_lsb": (amplitude, 3), "tone_offset_lsb": (offset, 3),
             "max_error_lsb": (np.abs(residuals).max(), 4)}
    for name, (value, decimals) in refit.items():
        if abs(value - figures[name]) > 0.5001 * 10.0 ** -decimals:
            raise logs.RunError(f"{path}: {name} = {figures[name]:g} does not fit the listed codes, "
                                f"which give {value:.{decimals}f}")
    return np.array(codes), amplitude, phase, offset, residuals


# The model again

def seed_run(corner):
    """run_seeds at the corner again, checked against the figures its bench printed."""
    run = model.run_seeds(corner.parameters, SEEDS)
    figures = corner.figures
    recomputed = {"sndr_db": (run.sndr_db, 3), "dnl_lsb": (run.dnl_lsb, 4),
                  "missing_codes": (run.missing_codes, 0), "lowest_sndr_db": (min(run.seed_sndr_db), 3)}
    for name, (value, decimals) in recomputed.items():
        if abs(value - figures[name]) > 0.5001 * 10.0 ** -decimals:
            raise logs.RunError(f"the model at {corner.name} gives {name} = {value:.{decimals}f} "
                                f"from model_parameters.json, its run printed {figures[name]:g}")
    worst = SEEDS[int(np.argmax(run.seed_dnl_lsb))]
    if worst != figures["worst_dnl_seed"]:
        raise logs.RunError(f"the model at {corner.name} gives worst_dnl_seed = {worst}, "
                            f"its run printed {figures['worst_dnl_seed']}")
    return run


def seed_mismatch(parameters, seed):
    rng = np.random.default_rng(seed)
    eps_p, eps_n = model.draw_mismatch(parameters, rng)
    return rng, eps_p, eps_n


def seed_tone_codes(parameters, seed):
    """The codes that model.tone converts for this seed inside run_seeds.

    The draws follow run_seeds: mismatch first, then the tone's phase and noise. code_edges draws
    nothing, so it is left out here without moving the generator.
    """
    rng, eps_p, eps_n = seed_mismatch(parameters, seed)
    amplitude = FULL_SCALE_V / 2 * 10 ** (model.TONE_LEVEL_DB / 20)
    phase = rng.uniform(0.0, 2 * np.pi)
    angle = 2 * np.pi * model.TONE_PERIODS * np.arange(model.TONE_SAMPLES) / model.TONE_SAMPLES
    vd = amplitude * np.sin(angle + phase)
    return model.convert(parameters, parameters.vcm + vd / 2, parameters.vcm - vd / 2, eps_p, eps_n, rng)


# Figures

def new_figure(rows=1, **options):
    # matplotlib is imported only here, so that the readers and their tests run without it
    import matplotlib
    from matplotlib.figure import Figure

    matplotlib.rcParams.update(STYLE)
    figure = Figure(figsize=FIGURE_SIZE, layout="constrained")
    return figure, figure.subplots(rows, 1, sharex=True, **options)


def save(figure, out, name):
    path = Path(out) / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    return path


def plot_spectrum(corner, run, out):
    index = int(np.argmin(run.seed_sndr_db))
    seed = SEEDS[index]
    codes = seed_tone_codes(corner.parameters, seed)
    sndr = spectrum.sndr_db(codes, signal_bin=model.TONE_PERIODS)
    if abs(sndr - run.seed_sndr_db[index]) > 1e-9:
        raise logs.RunError(f"seed {seed} at {corner.name} gives {sndr:.3f} dB here and "
                            f"{run.seed_sndr_db[index]:.3f} dB in run_seeds")
    sfdr = spectrum.sfdr_db(codes, signal_bin=model.TONE_PERIODS)

    # full-scale sine of CODES/2 codes peak, as the record's rfft sees it
    full_scale = (CODES / 2 * len(codes) / 2) ** 2
    powers = spectrum._powers(codes)[1:]
    level = 10 * np.log10(np.maximum(powers, 1e-30) / full_scale)
    frequency = np.arange(1, len(powers) + 1) * SAMPLE_RATE_HZ / len(codes) / 1e3

    figure, axes = new_figure()
    axes.vlines(frequency, FLOOR_DBFS, level, linewidth=1.2)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlim(0, SAMPLE_RATE_HZ / 2e3)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.text(0.02, 0.95, f"SNDR {sndr:.2f} dB\nSFDR {sfdr:.1f} dB", transform=axes.transAxes, va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_title(f"Model at {corner.name} (lowest mean SNDR), seed {seed} (lowest SNDR), "
                   f"{len(codes)} samples", fontsize=TITLE_SIZE)
    return save(figure, out, "model_spectrum"), seed, sndr, sfdr


def plot_linearity(corner, run, out):
    seed = corner.figures["worst_dnl_seed"]
    _, eps_p, eps_n = seed_mismatch(corner.parameters, seed)
    edges = model.code_edges(corner.parameters, eps_p, eps_n)
    result = model.linearity(edges)
    if result.worst_dnl != run.seed_dnl_lsb[SEEDS.index(seed)]:
        raise logs.RunError(f"seed {seed} at {corner.name} gives a DNL of {result.worst_dnl:.4f} LSB here "
                            f"and {run.seed_dnl_lsb[SEEDS.index(seed)]:.4f} LSB in run_seeds")

    # INL at each code's lower edge against the line through the first and last finite edges,
    # the same average width that linearity takes for the DNL
    finite = np.flatnonzero(np.isfinite(edges))
    first, last = finite[0], finite[-1]
    average = (edges[last] - edges[first]) / (last - first)
    with np.errstate(invalid="ignore"):
        inl = (edges - edges[first]) / average - (np.arange(len(edges)) - first)

    figure, (upper, lower) = new_figure(2)
    upper.plot(np.arange(1, CODES - 1), result.dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.text(0.01, 0.93, f"worst |DNL| {result.worst_dnl:.3f} LSB, {result.missing_codes} missing codes",
               transform=upper.transAxes, va="top")
    lower.plot(np.arange(1, CODES), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.text(0.01, 0.93, "at each code's lower edge, endpoint line", transform=lower.transAxes, va="top")
    lower.set_xlabel("Code")
    lower.set_xlim(0, CODES - 1)
    for axes in (upper, lower):
        bottom, top = axes.get_ylim()
        axes.set_ylim(bottom, top + 0.35 * (top - bottom))
    upper.set_title(f"Model at {corner.name} (largest DNL), seed {seed} (largest |DNL| of {len(SEEDS)}), "
                    f"noiseless code edges", fontsize=TITLE_SIZE)
    return save(figure, out, "model_linearity"), seed, result.worst_dnl, float(np.nanmax(np.abs(inl)))


def plot_tone(tone, out):
    codes, amplitude, phase, offset, residuals = tone
    period = 1 / SAMPLE_RATE_HZ * 1e6
    time = np.arange(len(codes)) * period
    smooth = np.linspace(0, len(codes) * period, 400)
    sine = amplitude * np.sin(2 * np.pi * smooth / (len(codes) * period) + phase) + offset

    figure, (upper, lower) = new_figure(2, height_ratios=[2, 1])
    upper.plot(smooth, sine, linewidth=0.8, color="0.5", label="fitted sine")
    upper.plot(time, codes, "o", markersize=3.5, label="code")
    upper.set_ylabel("Code")
    upper.legend(loc="lower left", fontsize=7)
    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.vlines(time, 0, residuals, linewidth=1.2)
    lower.plot(time, residuals, "o", markersize=3)
    lower.set_ylabel("Residual (LSB)")
    lower.set_xlabel("Time from the first sample (µs)")
    lower.text(0.01, 0.9, f"worst {np.abs(residuals).max():.3f} LSB", transform=lower.transAxes, va="top")
    upper.set_title(f"Transistors at tt (core extracted whole): {len(codes)}-sample tone, "
                    f"one period", fontsize=TITLE_SIZE)
    return save(figure, out, "tone_transistors")


def plot_comparator_noise(corners, out):
    figure, axes = new_figure()
    for corner in corners:
        comparator = corner.parameters.comparator
        axes.plot(comparator.common_mode, np.array(comparator.noise) * 1e3, "o-", markersize=4,
                  label=corner.name)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Input common mode (V)")
    axes.set_ylabel("Input-referred noise (mV rms)")
    axes.legend(fontsize=7)
    axes.set_title("Comparator input-referred noise, .noise estimate, extracted transistors",
                   fontsize=TITLE_SIZE)
    return save(figure, out, "comparator_noise")


def specified_corners():
    with LIMITS.open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("spec", nargs="?", default=DEFAULT_SPEC, type=Path,
                        help="the run's spec folder, holding model/CORNER/ and tone/tt/")
    parser.add_argument("--corners", help="comma-separated corners, default every corner of the specification")
    parser.add_argument("--out", default=DEFAULT_OUT, type=Path)
    arguments = parser.parse_args()

    names = arguments.corners.split(",") if arguments.corners else specified_corners()
    corners = [read_corner(arguments.spec, name) for name in names]
    tone = read_tone(arguments.spec / "tone" / "tt" / "post.log")
    lowest = min(corners, key=lambda corner: corner.figures["sndr_db"])
    widest = max(corners, key=lambda corner: corner.figures["dnl_lsb"])
    lowest_run = seed_run(lowest)
    widest_run = lowest_run if widest is lowest else seed_run(widest)

    print(f"{'corner':<10}{'mean SNDR (dB)':>16}{'DNL (LSB)':>12}{'missing codes':>16}")
    for corner in corners:
        figures = corner.figures
        print(f"{corner.name:<10}{figures['sndr_db']:>16.3f}{figures['dnl_lsb']:>12.4f}"
              f"{figures['missing_codes']:>16.0f}")
    print()

    arguments.out.mkdir(parents=True, exist_ok=True)
    path, seed, sndr, sfdr = plot_spectrum(lowest, lowest_run, arguments.out)
    print(f"{path}: {lowest.name}, seed {seed}, SNDR {sndr:.3f} dB, SFDR {sfdr:.2f} dB")
    path, seed, dnl, inl = plot_linearity(widest, widest_run, arguments.out)
    print(f"{path}: {widest.name}, seed {seed}, |DNL| {dnl:.4f} LSB, |INL| {inl:.4f} LSB")
    path = plot_tone(tone, arguments.out)
    print(f"{path}: tt, worst residual {np.abs(tone[4]).max():.4f} LSB")
    path = plot_comparator_noise(corners, arguments.out)
    print(f"{path}: {', '.join(corner.name for corner in corners)}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"datasheet_plots: {error}")
