"""Numpy model of a cicada-sar conversion, written as its charge equations."""

from dataclasses import dataclass, replace

import numpy as np
from numpy.polynomial import polynomial

from sarmeas import CODES, FULL_SCALE_V, LSB_V
from sarmeas.spectrum import sndr_db

BOLTZMANN = 1.380649e-23
COMPARISONS = 12
TONE_SAMPLES = 128
TONE_PERIODS = 61
TONE_LEVEL_DB = -1.0
SWEEP_STEPS_PER_LSB = 32
SWEEP_REACH = 1.1
BISECTIONS = 30


def _vector(values, length, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (length,):
        raise ValueError(f"{name} needs {length} values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return values


@dataclass(frozen=True)
class Side:
    """One array with its sampler.

    units and mismatch_sigma hold the twelve weights MSB first, and the last one (the unit weight)
    is never switched. step_per_unit is C_unit/C_total as the benches measure it, so weight k
    raises its top plate by VREF*step_per_unit*units[k]*(1 + eps[k]). held_error holds the
    polynomial coefficients of V_held - V_in in V_in, constant term first. A positive droop_rate
    (V/s) raises the held plate. When a step of the other side lifts the higher of the two plates,
    this plate follows by coupling times that lift, through the comparator's input pair.
    """
    units: tuple
    mismatch_sigma: tuple
    step_per_unit: float
    total_capacitance: float
    held_error: tuple = (0.0,)
    droop_rate: float = 0.0
    coupling: float = 0.0

    def __post_init__(self):
        units = _vector(self.units, COMPARISONS, "units")
        sigma = _vector(self.mismatch_sigma, COMPARISONS, "mismatch_sigma")
        if np.any(units <= 0) or np.any(sigma < 0):
            raise ValueError("units must be positive and mismatch sigmas not negative")
        if not 0 < self.step_per_unit < 1:
            raise ValueError(f"step_per_unit must lie between 0 and 1, got {self.step_per_unit}")
        if not self.total_capacitance > 0:
            raise ValueError(f"total_capacitance must be positive, got {self.total_capacitance}")
        held = np.asarray(self.held_error, dtype=float)
        if held.ndim != 1 or len(held) < 1 or not np.all(np.isfinite(held)):
            raise ValueError("held_error must be a list of polynomial coefficients")
        if not np.isfinite(self.droop_rate):
            raise ValueError("droop_rate must be a finite number")
        if not -1 < self.coupling < 1:
            raise ValueError(f"coupling must lie between -1 and 1, got {self.coupling}")


@dataclass(frozen=True)
class Comparator:
    """Offset and rms noise (V) against the top-plate common mode, interpolated and held flat outside."""
    common_mode: tuple
    offset: tuple
    noise: tuple

    def __post_init__(self):
        points = len(self.common_mode)
        if points < 2:
            raise ValueError("the comparator tables need two or more common-mode points")
        common_mode = _vector(self.common_mode, points, "common_mode")
        _vector(self.offset, points, "offset")
        if np.any(_vector(self.noise, points, "noise") < 0):
            raise ValueError("comparator noise must not be negative")
        if np.any(np.diff(common_mode) <= 0):
            raise ValueError("common-mode points must rise strictly")

    def offset_at(self, common_mode):
        return np.interp(common_mode, self.common_mode, self.offset)

    def noise_at(self, common_mode):
        return np.interp(common_mode, self.common_mode, self.noise)


@dataclass(frozen=True)
class Parameters:
    p: Side
    n: Side
    comparator: Comparator
    digital_weights: tuple
    temperature: float
    vref: float = 1.2
    vcm: float = 0.6
    clock_period: float = 125e-9

    def __post_init__(self):
        weights = _vector(self.digital_weights, COMPARISONS, "digital_weights")
        if np.any(weights != np.round(weights)) or np.any(weights < 1):
            raise ValueError("digital weights must be positive whole numbers")
        if not self.temperature > 0 or not self.vref > 0 or not self.clock_period > 0:
            raise ValueError("temperature, vref and clock_period must be positive")

    @property
    def comparison_times(self):
        """Comparison k falls (k - 1) clocks and half a clock after the switches open."""
        return (np.arange(COMPARISONS) + 0.5) * self.clock_period


def side_from_array(array, mismatch, weights=None, **fields):
    """A Side from read_array's capacitors, the unit weight taken from the first unswitched capacitor.

    weights, when given, are the switched weights in units as measured on the top plate, largest
    first, and take the place of the unit counts. The mismatch still follows each weight's devices.
    """
    if not array.fixed:
        raise ValueError("the array has no unswitched unit capacitor")
    capacitors = array.switched + array.fixed[:1]
    units = [float(capacitor.units) for capacitor in capacitors]
    if weights is not None:
        units[:-1] = _vector(weights, len(array.switched), "weights")
    return Side(units=tuple(float(unit) for unit in units),
                mismatch_sigma=tuple(mismatch.relative_sigma(capacitor.w, capacitor.l, capacitor.mult)
                                     for capacitor in capacitors),
                **fields)


def measured_weights(steps, units):
    """Weights in units from their steps on the top plate, scaled so that they add up to the unit counts.

    The unit is then the array's total over its unit count, whatever share of each step the
    top plate's parasitic takes.
    """
    steps = _vector(steps, len(units), "steps")
    if np.any(steps <= 0):
        raise ValueError("every measured step must be positive")
    return steps / steps.sum() * float(sum(units))


def weights_alone(params):
    """The same weights with nothing else: no offset, noise, held error, droop or coupling, one step size."""
    step = (params.p.step_per_unit + params.n.step_per_unit) / 2
    quiet = {"step_per_unit": step, "held_error": (0.0,), "droop_rate": 0.0, "coupling": 0.0}
    comparator = Comparator(common_mode=(0.0, 1.0), offset=(0.0, 0.0), noise=(0.0, 0.0))
    return replace(params, p=replace(params.p, **quiet), n=replace(params.n, **quiet), comparator=comparator)


def draw_mismatch(params, rng):
    """Relative errors eps of the twelve weights of each array, drawn apart, P first."""
    eps_p = rng.normal(0.0, 1.0, COMPARISONS) * np.asarray(params.p.mismatch_sigma)
    eps_n = rng.normal(0.0, 1.0, COMPARISONS) * np.asarray(params.n.mismatch_sigma)
    return eps_p, eps_n


def _steps(params, side, eps):
    eps = _vector(eps, COMPARISONS, "eps")
    return params.vref * side.step_per_unit * np.asarray(side.units) * (1.0 + eps)


def trace(params, vinp, vinn, eps_p, eps_n, rng=None):
    """Decisions and both top plates at each of the twelve comparisons (first axis). Noise only with rng."""
    vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
    steps_p = _steps(params, params.p, eps_p)
    steps_n = _steps(params, params.n, eps_n)

    # Sampling
    held_p = vinp + polynomial.polyval(vinp, params.p.held_error)
    held_n = vinn + polynomial.polyval(vinn, params.n.held_error)
    if rng is not None:
        thermal_p = np.sqrt(BOLTZMANN * params.temperature / params.p.total_capacitance)
        thermal_n = np.sqrt(BOLTZMANN * params.temperature / params.n.total_capacitance)
        held_p = held_p + rng.normal(0.0, thermal_p, vinp.shape)
        held_n = held_n + rng.normal(0.0, thermal_n, vinn.shape)

    # Comparisons and DAC steps
    shape = (COMPARISONS,) + vinp.shape
    decisions = np.zeros(shape, dtype=bool)
    plates_p, plates_n = np.zeros(shape), np.zeros(shape)
    raised_p = np.zeros(vinp.shape)
    raised_n = np.zeros(vinn.shape)
    for k, time in enumerate(params.comparison_times):
        top_p = held_p + raised_p + params.p.droop_rate * time
        top_n = held_n + raised_n + params.n.droop_rate * time
        common_mode = (top_p + top_n) / 2
        difference = top_p - top_n + params.comparator.offset_at(common_mode)
        if rng is not None:
            difference = difference + rng.standard_normal(vinp.shape) * params.comparator.noise_at(common_mode)
        decisions[k] = difference > 0
        plates_p[k], plates_n[k] = top_p, top_n

        if k < COMPARISONS - 1:
            rise_p = np.where(decisions[k], 0.0, steps_p[k])
            rise_n = np.where(decisions[k], steps_n[k], 0.0)
            lift = np.maximum(top_p + rise_p, top_n + rise_n) - np.maximum(top_p, top_n)
            raised_p = raised_p + rise_p + np.where(decisions[k], params.p.coupling * lift, 0.0)
            raised_n = raised_n + rise_n + np.where(decisions[k], 0.0, params.n.coupling * lift)
    return decisions, plates_p, plates_n


def decide(params, vinp, vinn, eps_p, eps_n, rng=None):
    """The twelve decisions (first axis) of each input pair."""
    return trace(params, vinp, vinn, eps_p, eps_n, rng)[0]


def convert(params, vinp, vinn, eps_p, eps_n, rng=None):
    """Codes D = sum of d_k * digital weight k."""
    decisions = decide(params, vinp, vinn, eps_p, eps_n, rng)
    weights = np.asarray(params.digital_weights, dtype=np.int64)
    return np.tensordot(weights, decisions.astype(np.int64), axes=1)


def code_edges(params, eps_p, eps_n):
    """Differential input (V) at which the noiseless code first reaches c, for c = 1 to 1023.

    The input is swept upward around vcm in steps of 1/32 LSB and each edge is then bisected
    inside the step where the code first reached c. A transfer that folds back (an analog weight
    larger than its digital weight) therefore gives the first crossing, so the code before the
    fold comes out wider. Folds narrower than one sweep step are assumed absent. An edge reached
    at the bottom of the sweep is -inf and one never reached is +inf.
    """
    def codes_at(vd):
        return convert(params, params.vcm + vd / 2, params.vcm - vd / 2, eps_p, eps_n)

    reach = SWEEP_REACH * FULL_SCALE_V / 2
    count = int(round(2 * reach / LSB_V * SWEEP_STEPS_PER_LSB))
    sweep = np.linspace(-reach, reach, count + 1)
    highest = np.maximum.accumulate(codes_at(sweep))
    targets = np.arange(1, CODES)
    first = np.searchsorted(highest, targets, side="left")

    edges = np.full(len(targets), np.inf)
    edges[first == 0] = -np.inf
    inside = (first > 0) & (first < len(sweep))
    low, high = sweep[first[inside] - 1], sweep[first[inside]]
    wanted = targets[inside]
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        reached = codes_at(middle) >= wanted
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    edges[inside] = high
    return edges


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    worst_dnl: float
    missing_codes: int


def linearity(edges):
    """DNL of codes 1 to 1022 against the average width between the first and last finite edge.

    A code of zero width or never produced is missing and reads -1. A code that ends the transfer
    at an infinite edge has no width, so its DNL is nan and it is left out of the worst.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (CODES - 1,):
        raise ValueError(f"a transfer has {CODES - 1} edges, got shape {edges.shape}")
    with np.errstate(invalid="ignore"):
        falling = np.diff(edges) < 0
    if np.any(np.isnan(edges)) or np.any(falling):
        raise ValueError("edges must be numbers that never fall")
    finite = np.flatnonzero(np.isfinite(edges))
    if len(finite) < 2 or edges[finite[-1]] == edges[finite[0]]:
        raise ValueError("the transfer has fewer than two distinct finite edges")
    average = (edges[finite[-1]] - edges[finite[0]]) / (finite[-1] - finite[0])

    lower, upper = edges[:-1], edges[1:]
    produced = lower < upper
    with np.errstate(invalid="ignore"):
        dnl = (upper - lower) / average - 1.0
    dnl[~produced] = -1.0
    dnl[produced & ~(np.isfinite(lower) & np.isfinite(upper))] = np.nan
    return Linearity(dnl, float(np.nanmax(np.abs(dnl))), int(np.count_nonzero(~produced)))


def tone(params, eps_p, eps_n, rng):
    """SNDR (dB) of 128 samples of the 61-period sine at -1 dBFS around vcm, converted with noise.

    The phase is drawn from rng. At zero phase the samples fall in mirrored pairs, so only a quarter
    of them quantize independently and a noiseless record reads 62.6 dB instead of about 61.
    """
    amplitude = FULL_SCALE_V / 2 * 10 ** (TONE_LEVEL_DB / 20)
    phase = rng.uniform(0.0, 2 * np.pi)
    vd = amplitude * np.sin(2 * np.pi * TONE_PERIODS * np.arange(TONE_SAMPLES) / TONE_SAMPLES + phase)
    codes = convert(params, params.vcm + vd / 2, params.vcm - vd / 2, eps_p, eps_n, rng)
    return sndr_db(codes, signal_bin=TONE_PERIODS)


@dataclass(frozen=True)
class SeedRun:
    sndr_db: float
    dnl_lsb: float
    missing_codes: int
    seed_sndr_db: tuple
    seed_dnl_lsb: tuple
    seed_missing_codes: tuple


def run_seeds(params, seeds):
    """Mean SNDR, largest |DNL| and missing codes summed over fixed seeds, each its own generator."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds given")
    sndr, dnl, missing = [], [], []
    for seed in seeds:
        rng = np.random.default_rng(seed)
        eps_p, eps_n = draw_mismatch(params, rng)
        result = linearity(code_edges(params, eps_p, eps_n))
        sndr.append(tone(params, eps_p, eps_n, rng))
        dnl.append(result.worst_dnl)
        missing.append(result.missing_codes)
    return SeedRun(float(np.mean(sndr)), float(max(dnl)), int(sum(missing)),
                   tuple(sndr), tuple(dnl), tuple(missing))
