"""Differential nonlinearity of the 7-bit binary slice bank."""

import numpy as np

BITS = 7
CODES = np.arange(2**BITS)
BIT_MATRIX = (CODES[:, None] >> np.arange(BITS)) & 1


def dnl_steps(weights):
    """DNL in LSB of every step from code c to c + 1, c = 0 to 126.

    weights are the seven bit weights, bit 0 first, at any common scale
    (sign included).
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,):
        raise ValueError(f"expected {BITS} bit weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError("bit weights contain NaN or infinity")
    lsb = weights.sum() / (2**BITS - 1)
    if lsb == 0:
        raise ValueError("bit weights sum to zero")

    levels = BIT_MATRIX @ weights
    return np.diff(levels) / lsb - 1


def worst_dnl(weights):
    """Largest |DNL| in LSB and the lower code of its step (lowest on a tie)."""
    size = np.abs(dnl_steps(weights))
    code = int(np.argmax(size))
    return float(size[code]), code


def dnl_pass(dnl, limit=0.5):
    """1 when the worst |DNL| is within limit, else 0."""
    if not np.isfinite(dnl):
        raise ValueError(f"DNL is {dnl}")
    return 1 if dnl <= limit else 0
