# ------------------------------------------------------------------------------
# slipr/checks/holdout.py  Off-grid points against direct runs
# ------------------------------------------------------------------------------

import math

TOLERANCE_PCT = 5.0
TOLERANCE_PS  = 2.0


class HoldoutError(ValueError):
    """An off-grid point that can't be judged."""


# ==============================================================================
# Tolerance
# ==============================================================================

def allowance_ps(direct_ns):
    """The larger of 5% of the direct value and 2 ps."""
    return max(TOLERANCE_PS, TOLERANCE_PCT / 100.0 * abs(direct_ns) * 1e3)


def margin(table_ns, direct_ns):
    """Error over its allowance; above 1 is a miss."""
    for value in (table_ns, direct_ns):
        if value is None or not math.isfinite(value):
            raise HoldoutError(f"off-grid value {value!r} is not a finite number")
    return abs(table_ns - direct_ns) * 1e3 / allowance_ps(direct_ns)


def within(table_ns, direct_ns):
    return margin(table_ns, direct_ns) <= 1.0
