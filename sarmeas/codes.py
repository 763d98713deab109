"""Code of a conversion as the weighted sum of its twelve decisions."""

WEIGHTS = (423, 256, 148, 84, 48, 28, 16, 9, 5, 3, 2, 1)


def weighted_sum(decisions):
    """Code D = sum of d_k * w_k, with d_k = 1 when the VINP side was higher at comparison k."""
    decisions = list(decisions)
    if len(decisions) != len(WEIGHTS):
        raise ValueError(f"a conversion has {len(WEIGHTS)} decisions, got {len(decisions)}")
    if any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"decisions must be 0 or 1, got {decisions}")
    return sum(bit * weight for bit, weight in zip(decisions, WEIGHTS))


def redundancy_margins():
    """Error in units that comparison k tolerates: (sum of later weights + 1 - w_k) / 2."""
    return [(sum(WEIGHTS[k + 1:]) + 1 - WEIGHTS[k]) / 2 for k in range(len(WEIGHTS))]
