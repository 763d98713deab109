import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core_weights_post  # noqa: E402

DIGITAL = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2)


def test_steps_in_proportion_have_no_error_whatever_the_gain():
    weights, errors = core_weights_post.weight_errors(np.array(DIGITAL) * 1.1e-3, DIGITAL)
    assert np.allclose(weights, DIGITAL) and np.allclose(errors, 0)


def test_a_crossed_pair_reads_its_difference():
    crossed = list(DIGITAL)
    crossed[4], crossed[5] = crossed[5], crossed[4]
    _, errors = core_weights_post.weight_errors(np.array(crossed, float), DIGITAL)
    assert np.isclose(errors[4], -20) and np.isclose(errors[5], 20)
    assert np.allclose(np.delete(errors, [4, 5]), 0)
