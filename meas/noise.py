"""DSB noise-figure estimate from .noise at the static phase codes."""

import math

import numpy as np

# FCW 128 holds each of its eight codes for 1 ns of the 8 ns LO period
EQUAL_DWELL = (0.125,) * 8


def dsb_noise_figure_db(total, source, dwell=EQUAL_DWELL):
    """Dwell-weighted output noise over its dwell-weighted source part, in dB.

    total and source are output noise densities at the IF (V^2/Hz), one
    per static code, source being the part from the source resistor.
    """
    total = np.asarray(total, dtype=float)
    source = np.asarray(source, dtype=float)
    dwell = np.asarray(dwell, dtype=float)
    if not (total.ndim == 1 and total.shape == source.shape == dwell.shape):
        raise ValueError(
            f"total {total.shape}, source {source.shape} and dwell "
            f"{dwell.shape} must be 1-D and of one length")
    if total.size == 0:
        raise ValueError("no codes given")
    for name, array in (("total", total), ("source", source), ("dwell", dwell)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} contains NaN or infinity")

    if np.any(source < 0):
        raise ValueError(f"negative source part: {source}")
    if np.any(source > total):
        raise ValueError("source part exceeds the total noise at a code")
    if np.any(dwell < 0) or abs(dwell.sum() - 1) > 1e-9:
        raise ValueError(
            f"dwell must be non-negative and sum to 1, sums to {dwell.sum():.12g}")

    weighted_source = np.dot(dwell, source)
    if weighted_source <= 0:
        raise ValueError("no noise from the source resistor at any dwelt code")
    return 10 * math.log10(np.dot(dwell, total) / weighted_source)
