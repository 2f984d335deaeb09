"""Checks on figures that the benches print."""

import math


def _finite(name, value):
    # Reject None, text such as "nan" or "1.2V", bools and inf: a garbled figure must not
    # silently win or lose the comparison.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def vce_min(vce_p, vce_n):
    """Lower of the two collector-emitter voltages (V): the side that saturates first.

    Mirrors min() in benches/input_op.sp.
    """
    return min(_finite("vce_p", vce_p), _finite("vce_n", vce_n))
