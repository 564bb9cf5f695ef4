"""Coherent single-bin DFT of non-uniformly sampled transients."""

import math

import numpy as np

PERIOD_TOLERANCE = 1e-6  # cycles


def clip_window(time, values, start, stop):
    """Breakpoints of the piecewise-linear waveform on [start, stop].

    The ends are interpolated. A window end may pass the data by 1e-9 of
    the window length, because printed time stamps are rounded.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(
            f"time {time.shape} and values {values.shape} must be 1-D and equal")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("samples contain NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    if not stop > start:
        raise ValueError(f"window {start:g} s to {stop:g} s is empty or reversed")

    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:g} s to {stop:g} s lies outside the data "
            f"({time[0]:g} s to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return points, samples


def _segment_kernels(theta):
    """Integrals over u in [0, 1] of exp(-j theta u) and u exp(-j theta u)."""
    first = np.empty(theta.shape, dtype=complex)
    ramp = np.empty(theta.shape, dtype=complex)

    # Short segments use the series, because the closed form cancels.
    small = np.abs(theta) < 0.1
    x = -1j * theta[small]
    term = np.ones(x.shape, dtype=complex)
    first[small] = 0
    ramp[small] = 0
    for n in range(9):
        first[small] += term / (n + 1)
        ramp[small] += term / (n + 2)
        term = term * x / (n + 1)

    k = -1j * theta[~small]
    exp_k = np.exp(k)
    first[~small] = (exp_k - 1) / k
    ramp[~small] = exp_k * (1 / k - 1 / k**2) + 1 / k**2
    return first, ramp


def tone_phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone at frequency over [start, stop].

    The samples are taken as piecewise linear and integrated exactly.
    For values = A cos(2 pi f t + phi) the result is A exp(j phi), with
    the phase referred to t = 0.
    """
    if not frequency > 0:
        raise ValueError(f"frequency {frequency:g} Hz must be positive")
    cycles = (stop - start) * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > PERIOD_TOLERANCE:
        raise ValueError(
            f"window {start:g} s to {stop:g} s holds {cycles:.6f} periods "
            f"of {frequency:g} Hz, not a whole number")

    points, samples = clip_window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    step = np.diff(points)
    first, ramp = _segment_kernels(omega * step)
    segments = step * np.exp(-1j * omega * points[:-1]) * (
        samples[:-1] * (first - ramp) + samples[1:] * ramp)
    return complex(2 * segments.sum() / (stop - start))
