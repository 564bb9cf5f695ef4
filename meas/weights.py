"""Differential nonlinearity of the offset-binary slice bank from its group weights."""

import numpy as np

from model import mixer_model

GROUPS = mixer_model.GROUPS

# The 256 codes in rising order: -127 ... -1, -0, +0, +1 ... +127
MAGNITUDES = np.concatenate([np.arange(127, -1, -1), np.arange(128)])
SIGNS = np.repeat([1, 0], 128)
STEPS = MAGNITUDES.size - 1

# +1 for a group on out_p and -1 for one on out_n, one row per code
SIDES = np.where(mixer_model.destinations(MAGNITUDES, SIGNS) == mixer_model.OUT_P, 1.0, -1.0)

# -0 and +0 are one level, so their step is ideally zero
SIGN_STEP = 127
IDEAL_STEPS = np.ones(STEPS)
IDEAL_STEPS[SIGN_STEP] = 0.0


def code_name(index):
    return f"{'-' if SIGNS[index] else '+'}{MAGNITUDES[index]}"


def step_name(step):
    """The two codes of a step, e.g. '-1 to -0' for step 126."""
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)):
        raise TypeError(f"step must be an integer, not {step!r}")
    if not 0 <= step < STEPS:
        raise ValueError(f"step {step} is outside 0 to {STEPS - 1}")
    return f"{code_name(step)} to {code_name(step + 1)}"


def levels(weights):
    """Differential level of every code, in the code order above.

    weights are the nine group weights (bits 0 to 6, half A, half B) at any common scale,
    sign included.
    """
    weights = np.asarray(weights)
    if weights.dtype.kind not in "biuf":
        raise TypeError(f"group weights must be numbers, not {weights.dtype}")
    weights = weights.astype(float)
    if weights.shape != (GROUPS,):
        raise ValueError(f"expected {GROUPS} group weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError("group weights contain NaN or infinity")
    return SIDES @ weights


def dnl_steps(weights):
    """DNL in LSB of each of the 255 steps, the LSB being a 254th of the full-scale span."""
    level = levels(weights)
    lsb = (level[-1] - level[0]) / (2 * 127)
    if lsb == 0:
        raise ValueError("codes +127 and -127 give one level, so the LSB is zero")
    return np.diff(level) / lsb - IDEAL_STEPS


def worst_dnl(weights):
    """Largest |DNL| in LSB and the index of its step (lowest on a tie)."""
    size = np.abs(dnl_steps(weights))
    step = int(np.argmax(size))
    return float(size[step]), step


def dnl_pass(dnl, limit=0.5):
    """1 when the worst |DNL| is within limit, else 0."""
    if not np.isfinite(dnl):
        raise ValueError(f"DNL is {dnl}")
    return 1 if dnl <= limit else 0
