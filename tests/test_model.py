import math
from pathlib import Path

import numpy as np
import pytest

from sarmodel.model import (BOLTZMANN, Comparator, Parameters, Side, code_edges, convert, decide, draw_mismatch,
                            linearity, measured_weights, run_seeds, side_from_array, tone, trace,
                            weights_alone)
from sarmodel.netlist import MimMismatch, read_array, read_core

WEIGHTS = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1)
VREF = 1.2
ALPHA = 0.98
UNIT_SIGMA = 4.7e-3 / 2.65
NONE = np.zeros(12)
CELL = (Path(__file__).resolve().parent.parent / "cells" / "sar_cdac.spice").read_text()
CORE = (Path(__file__).resolve().parent / "cases" / "sar_core_flat.spice").read_text()


def _side(units=WEIGHTS, alpha=ALPHA, capacitance=14.7e-12, held_error=(0.0,), droop_rate=0.0, sigma=0.0,
          coupling=0.0):
    return Side(units=tuple(float(unit) for unit in units),
                mismatch_sigma=tuple(sigma / math.sqrt(unit) for unit in units),
                step_per_unit=alpha / 1024, total_capacitance=capacitance,
                held_error=held_error, droop_rate=droop_rate, coupling=coupling)


def _params(p=None, n=None, offset=((0.6, 1.2), (0.0, 0.0)), noise=0.0, alpha=ALPHA, temperature=300.0):
    common_mode, offsets = offset
    comparator = Comparator(common_mode, offsets, (noise,) * len(common_mode))
    return Parameters(p or _side(alpha=alpha), n or _side(alpha=alpha), comparator, WEIGHTS, temperature)


def _codes(params, vd, rng=None, eps_p=NONE, eps_n=NONE):
    return convert(params, params.vcm + vd / 2, params.vcm - vd / 2, eps_p, eps_n, rng)


def _thresholds(step):
    """Codes that hold the thresholds of comparison step (1-based) on the ideal transfer, in units of VREF*alpha/1024.

    Comparison k sees x - sum(2 d_j - 1) w_j over j < k, so it switches at x = 2 D - W with D the code so
    far and W the sum of the earlier weights. Code c spans 2c - 1024 < x <= 2c - 1022.
    """
    earlier = WEIGHTS[:step - 1]
    sums = {0}
    for weight in earlier:
        sums |= {total + weight for total in sums}
    crossings = [2 * total - sum(earlier) for total in sums]
    return sorted((x + 1023) // 2 for x in crossings)


# Ideal converter

def test_comparison_times():
    expected = [62.5, 187.5, 312.5, 437.5, 562.5, 687.5, 812.5, 937.5, 1062.5, 1187.5, 1312.5, 1437.5]
    assert _params().comparison_times * 1e9 == pytest.approx(expected)


def test_ideal_transfer():
    params = _params()
    vd = np.random.default_rng(5).uniform(-1.25, 1.25, 4000)
    codes = _codes(params, vd)
    unit = VREF * ALPHA / 1024

    # code c for 2c - 1024 < vd/unit <= 2c - 1022, which is the plan's line rounded
    exact = np.clip(np.ceil(vd / unit / 2 + 511), 0, 1023)
    assert np.array_equal(codes, exact)
    plan = 1023 / 2 + vd / (2 * VREF * ALPHA) * 1024
    inside = np.abs(vd) < 1022 * unit
    assert np.all(np.abs(codes[inside] - plan[inside]) <= 0.5)
    assert codes.min() == 0 and codes.max() == 1023


def test_ideal_edges_and_reach():
    edges = code_edges(_params(), NONE, NONE)
    unit = VREF * ALPHA / 1024
    assert edges / unit == pytest.approx(2 * np.arange(1, 1024) - 1024, abs=1e-6)
    result = linearity(edges)
    assert result.worst_dnl < 1e-6 and result.missing_codes == 0


def test_first_decisions_and_their_steps():
    params = _params(alpha=1.0)
    above = decide(params, 0.6005, 0.5995, NONE, NONE)
    assert above.astype(int).tolist() == [1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 0, 1]
    below = decide(params, 0.5995, 0.6005, NONE, NONE)
    assert below.astype(int).tolist() == [0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 1, 0]
    assert convert(params, [0.6005, 0.5995], [0.5995, 0.6005], NONE, NONE).tolist() == [512, 511]


def test_common_mode_alone_moves_nothing():
    vd = np.linspace(-1.1, 1.1, 301)
    low = convert(_params(), 0.3 + vd / 2, 0.3 - vd / 2, NONE, NONE)
    high = convert(_params(), 0.9 + vd / 2, 0.9 - vd / 2, NONE, NONE)
    assert np.array_equal(low, high)


# Mismatch

def test_weight_148_entered_as_147_in_both_arrays():
    # Comparison 3 switches mid-code (its earlier weights sum to 679, odd). A step one unit short
    # moves the codes below each threshold half an LSB up and those above half an LSB down, so
    # the code there vanishes. Comparisons 1 and 2 then see the 147 one unit short in the residue
    # they hand on, which folds the transfer back by one code at each of their thresholds.
    units = list(WEIGHTS)
    units[2] = 147
    params = _params(_side(units), _side(units))
    result = linearity(code_edges(params, NONE, NONE))
    assert _thresholds(3) == [172, 428, 595, 851]
    assert result.missing_codes == 4
    assert result.dnl[np.array(_thresholds(3)) - 1] == pytest.approx(-1.0)

    # the span shrinks from 1022 to 1021 LSB, so every other code reads 1022/1021 wide
    wide = np.array([300, 512, 723])
    assert result.dnl[wide - 1] == pytest.approx(2 * 1022 / 1021 - 1, abs=1e-6)
    others = np.setdiff1d(np.arange(1, 1023), np.concatenate([_thresholds(3), wide]))
    assert result.dnl[others - 1] == pytest.approx(1022 / 1021 - 1, abs=1e-6)
    assert result.worst_dnl == pytest.approx(2 * 1022 / 1021 - 1, abs=1e-6)


def test_weight_148_entered_as_147_in_one_array():
    # only one side steps short, so the differential step is half a unit short and the codes halve
    units = list(WEIGHTS)
    units[2] = 147
    for params in (_params(_side(units), _side()), _params(_side(), _side(units))):
        result = linearity(code_edges(params, NONE, NONE))
        assert result.missing_codes == 0
        assert result.dnl[np.array(_thresholds(3)) - 1] == pytest.approx(-0.5, abs=2e-3)
        assert result.worst_dnl == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_single_weight_error_at_its_transitions(error):
    # With the 84 a fraction e of a unit long on both sides, the code holding each of its
    # thresholds is e LSB wider (shorter for e < 0), whatever the sign, because the edges are the
    # first crossings.
    eps = np.zeros(12)
    eps[3] = error / 84
    result = linearity(code_edges(_params(), eps, eps))
    codes = np.array(_thresholds(4))
    assert codes.tolist() == [98, 246, 354, 502, 521, 669, 777, 925]
    assert result.dnl[codes - 1] == pytest.approx(error, abs=2e-3)
    assert result.worst_dnl == pytest.approx(abs(error), abs=2e-3)
    assert result.missing_codes == 0

    eps_p = eps
    result = linearity(code_edges(_params(), eps_p, NONE))
    assert result.dnl[codes - 1] == pytest.approx(error / 2, abs=2e-3)


def test_draw_mismatch():
    params = _params(_side(sigma=0.01), _side(sigma=0.02))
    rng = np.random.default_rng(3)
    draws = [draw_mismatch(params, rng) for _ in range(4000)]
    eps_p = np.array([draw[0] for draw in draws])
    eps_n = np.array([draw[1] for draw in draws])
    assert eps_p.std(axis=0) == pytest.approx(0.01 / np.sqrt(WEIGHTS), rel=0.06)
    assert eps_n.std(axis=0) == pytest.approx(0.02 / np.sqrt(WEIGHTS), rel=0.06)
    correlation = np.corrcoef(eps_p[:, 0], eps_n[:, 0])[0, 1]
    assert abs(correlation) < 0.06


def test_side_from_array():
    side = side_from_array(read_array(CELL), MimMismatch(4.7e-3, 0.15e-6), step_per_unit=ALPHA / 1024,
                           total_capacitance=14.7e-12)
    assert side.units == tuple(float(weight) for weight in WEIGHTS)
    assert side.mismatch_sigma == pytest.approx([UNIT_SIGMA / math.sqrt(weight) for weight in WEIGHTS])

    # mult alone sets the sigma, m alone the units
    array = read_array(CELL.replace("mult=423 m=423", "mult=1 m=423").replace("mult=2 m=2", "mult=2 m=3"))
    side = side_from_array(array, MimMismatch(4.7e-3, 0.15e-6), step_per_unit=ALPHA / 1024,
                           total_capacitance=14.7e-12)
    assert side.units[0] == 423 and side.mismatch_sigma[0] == pytest.approx(UNIT_SIGMA)
    assert side.units[10] == 3 and side.mismatch_sigma[10] == pytest.approx(UNIT_SIGMA / math.sqrt(2))


def test_side_from_the_core_arrays():
    # separate unit devices draw apart, so a weight of n units has the sigma of one device of mult n
    core = read_core(CORE)
    for array, units in ((core.p, (6, 4, 3, 2, 2, 1, 1, 1, 1, 1, 1, 1)), (core.n, (5, 4, 3, 2, 2, 1, 1, 1, 1, 1, 1, 1))):
        side = side_from_array(array, MimMismatch(4.7e-3, 0.15e-6), step_per_unit=ALPHA / 1024,
                               total_capacitance=1e-13)
        assert side.units == tuple(float(unit) for unit in units)
        assert side.mismatch_sigma == pytest.approx([UNIT_SIGMA / math.sqrt(unit) for unit in units])


def test_side_from_array_takes_measured_weights():
    measured = np.array(WEIGHTS[:11], dtype=float)
    measured[7] = 8.84
    side = side_from_array(read_array(CELL), MimMismatch(4.7e-3, 0.15e-6), measured, step_per_unit=ALPHA / 1024,
                           total_capacitance=14.7e-12)
    assert side.units[:11] == pytest.approx(measured) and side.units[11] == 1.0
    # the mismatch still follows the devices
    assert side.mismatch_sigma[7] == pytest.approx(UNIT_SIGMA / 3)
    with pytest.raises(ValueError, match="weights needs 11 values"):
        side_from_array(read_array(CELL), MimMismatch(4.7e-3, 0.15e-6), measured[:10], step_per_unit=ALPHA / 1024,
                        total_capacitance=14.7e-12)


def test_measured_weights_keep_the_unit_count_sum():
    units = WEIGHTS[:11]
    steps = 1.2 * ALPHA / 1024 * np.array(units, dtype=float)
    assert measured_weights(steps, units) == pytest.approx(units, rel=1e-12)
    # a step 0.16 unit short gives that weight back to the others in proportion
    steps[7] -= 1.2 * ALPHA / 1024 * 0.16
    weights = measured_weights(steps, units)
    assert weights.sum() == pytest.approx(sum(units), rel=1e-12)
    assert weights[7] == pytest.approx(8.84 * 1022 / 1021.84, rel=1e-12)


@pytest.mark.parametrize("steps, message", [
    (np.ones(10), "steps needs 11 values"),
    (np.r_[np.ones(10), np.nan], "not a finite number"),
    (np.r_[np.ones(10), 0.0], "positive"),
    (np.r_[np.ones(10), -1e-3], "positive"),
])
def test_missing_or_garbled_steps_fail(steps, message):
    with pytest.raises(ValueError, match=message):
        measured_weights(steps, WEIGHTS[:11])


# DNL of the weights alone

def _weights_dnl(errors):
    units = np.array(WEIGHTS, dtype=float)
    for index, error in errors.items():
        units[index] += error
    side = _side(units=units, held_error=(0.001,), droop_rate=10.0, coupling=0.001)
    params = _params(p=side, n=side, offset=((0.6, 1.2), (2e-3, 3e-3)), noise=1e-3)
    return linearity(code_edges(weights_alone(params), NONE, NONE))


def test_exact_weights_have_no_dnl():
    result = _weights_dnl({})
    assert result.worst_dnl < 1e-6 and result.missing_codes == 0


@pytest.mark.parametrize("errors", [{9: 0.25, 10: -0.25}, {9: -0.25, 10: 0.25}])
def test_neighbouring_weight_errors_add_at_a_code_edge(errors):
    # weight 3 at +0.25 and weight 2 at -0.25 move neighbouring edges apart by one unit, half a code
    result = _weights_dnl(errors)
    assert result.worst_dnl == pytest.approx(0.5, abs=1e-6)
    assert np.nanmax(result.dnl) == pytest.approx(0.5, abs=1e-6)
    assert np.nanmin(result.dnl) == pytest.approx(-0.5, abs=1e-6)
    assert result.missing_codes == 0


@pytest.mark.parametrize("errors", [{9: 0.5, 10: -0.5}, {9: -0.5, 10: 0.5}])
def test_half_unit_errors_on_neighbours_lose_codes(errors):
    result = _weights_dnl(errors)
    assert result.worst_dnl == pytest.approx(1.0, abs=1e-6)
    assert result.missing_codes > 0


def test_weights_alone_keeps_only_the_weights():
    side_p = _side(alpha=0.98, held_error=(0.001,), droop_rate=10.0, coupling=0.001)
    side_n = _side(alpha=0.97, held_error=(0.002,), droop_rate=-5.0)
    alone = weights_alone(_params(p=side_p, n=side_n, offset=((0.6, 1.2), (2e-3, 3e-3)), noise=1e-3))
    for side in (alone.p, alone.n):
        assert side.step_per_unit == pytest.approx(0.975 / 1024)
        assert (side.held_error, side.droop_rate, side.coupling) == ((0.0,), 0.0, 0.0)
        assert side.units == side_p.units
    assert np.all(alone.comparator.offset_at(np.linspace(0, 1.2, 5)) == 0)
    assert np.all(alone.comparator.noise_at(np.linspace(0, 1.2, 5)) == 0)


# Noise

def _crossing_probability(params, vd, code, count=20000, seed=11):
    codes = _codes(params, np.full(count, vd), np.random.default_rng(seed))
    return np.mean(codes >= code)


def test_kt_over_c_on_both_sides():
    # 0.5 mV on each side, so 0.707 mV differential: one sigma above an edge reads Phi(1)
    sigma = 0.5e-3
    capacitance = BOLTZMANN * 300.0 / sigma ** 2
    params = _params(_side(capacitance=capacitance), _side(capacitance=capacitance))
    edge = code_edges(_params(), NONE, NONE)[399]
    assert _crossing_probability(params, edge + sigma * math.sqrt(2), 400) == pytest.approx(0.8413, abs=0.01)
    assert _crossing_probability(params, edge, 400) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("common_mode, noise", [
    ((0.6, 1.2), (0.0, 0.25e-3)),
    ((0.2, 0.4), (0.0, 0.25e-3)),
])
def test_comparator_noise_at_its_common_mode(common_mode, noise):
    # the decisions that set an edge come at the end, near 1.2 V, where the first table reads
    # 0.998 of its top value and the second is held at its top value
    comparator = Comparator(common_mode, (0.0, 0.0), noise)
    base = _params()
    params = Parameters(base.p, base.n, comparator, WEIGHTS, 300.0)
    edge = code_edges(base, NONE, NONE)[399]
    assert _crossing_probability(params, edge + 0.25e-3, 400) == pytest.approx(0.8413, abs=0.012)


def test_doubled_comparator_noise_lowers_sndr():
    # Budget at -1 dBFS: 756 mV rms signal against 677 uV of quantization, the comparator's
    # noise and kT/C of both 14.7 pF samplers. Doubling 0.25 mV to 0.5 mV costs 1.34 dB, a
    # factor 2 slip in the noise would cost 3.9 dB or 0.3 dB.
    signal, quantization = 0.756, 677e-6
    thermal = 2 * BOLTZMANN * 300.0 / 14.7e-12
    results = {}
    for noise in (0.25e-3, 0.5e-3):
        params = _params(noise=noise, alpha=1.0)
        measured = np.mean([tone(params, NONE, NONE, np.random.default_rng(seed)) for seed in range(40)])
        expected = 20 * np.log10(signal / np.sqrt(quantization ** 2 + noise ** 2 + thermal))
        assert measured == pytest.approx(expected, abs=0.4)
        results[noise] = measured, expected
    drop = results[0.25e-3][0] - results[0.5e-3][0]
    assert drop == pytest.approx(results[0.25e-3][1] - results[0.5e-3][1], abs=0.3)


# Sampler, droop and offset

@pytest.mark.parametrize("side", ["p", "n"])
def test_held_error(side):
    held = (0.01, 0.02)
    base = _params()
    params = _params(_side(held_error=held), _side()) if side == "p" else _params(_side(), _side(held_error=held))
    ideal = code_edges(base, NONE, NONE)
    edges = code_edges(params, NONE, NONE)
    # V_P - V_N = vd +- (0.01 + 0.02 (0.6 +- vd/2)) at each edge of the ideal transfer
    sign = 1 if side == "p" else -1
    expected = (ideal - sign * (0.01 + 0.02 * 0.6)) / (1 + 0.01)
    assert edges == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
def test_droop_over_the_conversion(side):
    rate = 1000.0
    base = _params()
    params = _params(_side(droop_rate=rate), _side()) if side == "p" else _params(_side(), _side(droop_rate=rate))
    shift = code_edges(params, NONE, NONE) - code_edges(base, NONE, NONE)
    sign = -1 if side == "p" else 1
    last, eleventh = rate * 1437.5e-9, rate * 1312.5e-9
    assert np.count_nonzero(np.isclose(shift, sign * last, atol=1e-9)) > 400
    assert np.count_nonzero(np.isclose(shift, sign * eleventh, atol=1e-9)) > 300
    assert np.all(sign * shift <= last + 1e-9) and np.all(sign * shift >= rate * 62.5e-9 - 1e-9)


def test_coupling_follows_the_higher_plate():
    # +1 mV: N steps 423 units past P, so P follows 1% of the lift. P's next two steps stay
    # below N and lift nothing, and its 84 crosses N, which then follows 2% of that lift.
    params = _params(_side(alpha=1.0, coupling=0.01), _side(alpha=1.0, coupling=0.02))
    unit = VREF / 1024
    decisions, top_p, top_n = trace(params, 0.6005, 0.5995, NONE, NONE)
    assert decisions[:4].astype(int).tolist() == [1, 0, 0, 0]
    lift = 0.5995 + 423 * unit - 0.6005
    assert top_p[1] == pytest.approx(0.6005 + 0.01 * lift, abs=1e-12)
    assert top_n[1] == pytest.approx(0.5995 + 423 * unit, abs=1e-12)
    assert top_p[3] == pytest.approx(top_p[1] + 404 * unit, abs=1e-12)
    assert top_n[3] == top_n[1]
    lift = top_p[3] + 84 * unit - top_n[3]
    assert lift > 0
    assert top_n[4] == pytest.approx(top_n[3] + 0.02 * lift, abs=1e-12)
    assert top_p[4] == pytest.approx(top_p[3] + 84 * unit, abs=1e-12)


def test_offset_follows_the_common_mode():
    # by comparison 12 the plates have risen by 1022 units together, 511 on average
    params = _params(offset=((0.6, 1.2), (0.0, 6e-3)))
    shift = code_edges(params, NONE, NONE) - code_edges(_params(), NONE, NONE)
    unit = VREF * ALPHA / 1024
    last, eleventh = 6e-3 * 511 * unit / 0.6, 6e-3 * 510 * unit / 0.6
    assert np.all(np.isclose(shift, -last, atol=1e-9) | np.isclose(shift, -eleventh, atol=1e-9))
    assert np.count_nonzero(np.isclose(shift, -last, atol=1e-9)) > 400


def test_offset_held_flat_outside_its_table():
    params = _params(offset=((0.1, 0.5), (-2e-3, 3e-3)))
    shift = code_edges(params, NONE, NONE) - code_edges(_params(), NONE, NONE)
    assert shift == pytest.approx(-3e-3, abs=1e-9)


# Linearity

def _uniform(width=1.0):
    return np.arange(1023) * width - 511.0


def test_linearity_of_a_perfect_staircase():
    result = linearity(_uniform(2.34e-3))
    assert result.worst_dnl == pytest.approx(0.0, abs=1e-9) and result.missing_codes == 0
    assert result.dnl.shape == (1022,)


@pytest.mark.parametrize("first, second", [(0.5, -0.3), (0.3, -0.5), (-0.5, 0.3), (-0.3, 0.5)])
def test_linearity_worst_in_either_order(first, second):
    edges = _uniform()
    edges[100:] += first
    edges[600:] += second
    result = linearity(edges)
    assert result.dnl[99] == pytest.approx(first, abs=1e-3)
    assert result.dnl[599] == pytest.approx(second, abs=1e-3)
    assert result.worst_dnl == pytest.approx(max(abs(first), abs(second)), abs=1e-3)


def test_missing_code():
    edges = _uniform()
    edges[200:] -= 1.0
    result = linearity(edges)
    assert result.missing_codes == 1
    assert result.dnl[199] == -1.0 and result.worst_dnl == 1.0
    assert np.all(np.abs(np.delete(result.dnl, 199)) < 2e-3)


def test_codes_never_reached():
    # the transfer stops at 1020 and starts at 2: codes 1, 1021 and 1022 are never produced
    edges = _uniform()
    edges[1020:] = np.inf
    edges[:2] = -np.inf
    result = linearity(edges)
    assert result.missing_codes == 3
    assert result.dnl[[0, 1020, 1021]].tolist() == [-1.0, -1.0, -1.0]
    assert np.isnan(result.dnl[1]) and np.isnan(result.dnl[1019])
    assert result.dnl[500] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edges, message", [
    (np.arange(1022.0), "1023 edges"),
    (np.where(np.arange(1023) == 5, np.nan, np.arange(1023.0)), "never fall"),
    (np.arange(1023.0)[::-1], "never fall"),
    (np.full(1023, np.inf), "two distinct"),
    (np.zeros(1023), "two distinct"),
])
def test_linearity_rejects_broken_edges(edges, message):
    with pytest.raises(ValueError, match=message):
        linearity(edges)


# Seeds

def test_run_seeds_in_either_order():
    params = _params(_side(sigma=UNIT_SIGMA), _side(sigma=UNIT_SIGMA), noise=0.2e-3)
    forward = run_seeds(params, [0, 1, 2])
    backward = run_seeds(params, [2, 1, 0])
    assert len(set(forward.seed_dnl_lsb)) == 3
    assert forward.dnl_lsb == max(forward.seed_dnl_lsb) == backward.dnl_lsb
    assert forward.sndr_db == pytest.approx(np.mean(forward.seed_sndr_db))
    assert forward.sndr_db == pytest.approx(backward.sndr_db)
    assert forward.seed_dnl_lsb == backward.seed_dnl_lsb[::-1]

    # the kit's mismatch on 14 fF units stays far inside the redundancy
    assert forward.missing_codes == 0 and forward.dnl_lsb < 0.2
    assert 59 < forward.sndr_db < 62


def test_run_seeds_sums_missing_codes():
    units = list(WEIGHTS)
    units[2] = 147
    run = run_seeds(_params(_side(units), _side(units)), [4, 5])
    assert run.missing_codes == 8 and run.seed_missing_codes == (4, 4)


# Parameters

@pytest.mark.parametrize("build, message", [
    (lambda: _side(units=WEIGHTS[:11]), "units needs 12"),
    (lambda: _side(alpha=1030.0), "step_per_unit"),
    (lambda: _side(capacitance=0.0), "total_capacitance"),
    (lambda: _side(held_error=()), "held_error"),
    (lambda: _side(coupling=1.0), "coupling"),
    (lambda: Comparator((0.6,), (0.0,), (0.0,)), "two or more"),
    (lambda: Comparator((1.2, 0.6), (0.0, 0.0), (0.0, 0.0)), "rise strictly"),
    (lambda: Comparator((0.6, 1.2), (0.0,), (0.0, 0.0)), "offset needs 2"),
    (lambda: Comparator((0.6, 1.2), (0.0, 0.0), (0.0, -1e-3)), "not be negative"),
    (lambda: Parameters(_side(), _side(), Comparator((0.6, 1.2), (0, 0), (0, 0)), WEIGHTS[:-1] + (1.5,), 300.0),
     "whole numbers"),
    (lambda: convert(_params(), 0.6, 0.6, NONE[:11], NONE), "eps needs 12"),
])
def test_bad_parameters_fail(build, message):
    with pytest.raises(ValueError, match=message):
        build()
