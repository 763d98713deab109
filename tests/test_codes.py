import pytest

from sarmeas import LSB_V
from sarmeas.codes import WEIGHTS, redundancy_margins, weighted_sum


def test_weights_sum_to_full_code():
    assert sum(WEIGHTS) == 1023
    for k in range(len(WEIGHTS) - 1):
        assert WEIGHTS[k] <= sum(WEIGHTS[k + 1:]) + 1


def test_all_ones_and_zeros():
    assert weighted_sum([1] * 12) == 1023
    assert weighted_sum([0] * 12) == 0


def test_first_and_last_decision_not_swapped():
    assert weighted_sum([1] + [0] * 11) == 423
    assert weighted_sum([0] * 11 + [1]) == 1


def test_mid_scale_pattern():
    # 0 V differential: d1 = 1 then alternating corrections
    assert weighted_sum([1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0]) == 571


def test_margins_match_plan_in_millivolts():
    plan_mv = [209, 104, 57, 34, 20, 10.5, 5.9, 3.5, 2.3, 1.2, 0, 0]
    margins_mv = [margin * LSB_V * 1e3 for margin in redundancy_margins()]
    assert margins_mv == pytest.approx(plan_mv, abs=0.5)


@pytest.mark.parametrize("decisions", [[1] * 11, [1] * 13, []])
def test_wrong_length_fails(decisions):
    with pytest.raises(ValueError, match="decisions"):
        weighted_sum(decisions)


def test_non_binary_decision_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        weighted_sum([2] + [0] * 11)
