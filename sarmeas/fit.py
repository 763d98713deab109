"""Endpoint line of a DC transfer and the least-squares sine of a tone."""

import numpy as np

from . import CODES, LSB_V


def _pairs(inputs, codes, least):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError(f"inputs and codes must be two equal 1-D lists, got shapes {inputs.shape} and {codes.shape}")
    if len(inputs) < least:
        raise ValueError(f"at least {least} points are needed, got {len(inputs)}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite numbers")
    return inputs, codes


def endpoint_line(inputs, codes):
    """Slope and intercept (codes per volt, codes) of the line through the lowest and highest input's codes."""
    inputs, codes = _pairs(inputs, codes, 2)
    low, high = np.argmin(inputs), np.argmax(inputs)
    if inputs[high] == inputs[low]:
        raise ValueError("the endpoint inputs must differ")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    return slope, codes[low] - slope * inputs[low]


def endpoint_errors(inputs, codes, line=None):
    """Each code's distance from the endpoint line, in LSB. The line may come from another set of points."""
    inputs, codes = _pairs(inputs, codes, 1 if line else 2)
    slope, intercept = line or endpoint_line(inputs, codes)
    return codes - (slope * inputs + intercept)


def offset_lsb(line):
    """Offset of the endpoint line at zero differential input against the ideal mid-scale code 511.5."""
    return line[1] - (CODES - 1) / 2


def gain_error_pct(line):
    """Slope of the endpoint line against the ideal 1 code per LSB."""
    return (line[0] * LSB_V - 1) * 100


def range_margin_lsb(codes):
    """Distance of the lowest and highest codes from 0 and 1023, the smaller of the two."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        raise ValueError("no codes")
    return float(min(codes.min(), CODES - 1 - codes.max()))


def sine_fit(samples, cycles):
    """Least-squares sine of a known number of cycles over the record: (amplitude, phase, offset, residuals)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4:
        raise ValueError(f"a sine fit needs a 1-D record of at least 4 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not a finite number")
    if not 0 < cycles < len(samples) / 2:
        raise ValueError(f"{cycles} cycles can't be fitted in {len(samples)} samples")
    angle = 2 * np.pi * cycles * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residuals = samples - basis @ np.array([sine, cosine, offset])
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset), residuals
