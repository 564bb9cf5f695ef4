import cmath
import math

import numpy as np
import pytest

from meas.spectrum import tone_phasor

F_IF = 12.5e6


def uneven_time(stop=110e-9, seed=1):
    """Steps of 5 ps to 60 ps, as from an adaptive transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, size=int(stop / 20e-12))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time < stop]


def test_amplitude_and_phase_on_uneven_grid():
    time = uneven_time()
    values = 0.3 * np.cos(2 * math.pi * F_IF * time + 0.7)
    phasor = tone_phasor(time, values, F_IF, 20e-9, 100e-9)
    assert abs(phasor) == pytest.approx(0.3, abs=1e-3)
    assert cmath.phase(phasor) == pytest.approx(0.7, abs=1e-3)


def test_sine_has_phase_minus_half_pi():
    time = uneven_time()
    values = 0.3 * np.sin(2 * math.pi * F_IF * time)
    phasor = tone_phasor(time, values, F_IF, 0, 80e-9)
    assert phasor.real == pytest.approx(0, abs=1e-3)
    assert phasor.imag == pytest.approx(-0.3, abs=1e-3)


def test_other_tones_and_offset_are_rejected():
    time = uneven_time()
    values = (0.5 + 0.3 * np.cos(2 * math.pi * F_IF * time)
              + 0.2 * np.cos(2 * math.pi * 137.5e6 * time)
              + 0.1 * np.cos(2 * math.pi * 387.5e6 * time))
    assert abs(tone_phasor(time, values, F_IF, 20e-9, 100e-9)) \
        == pytest.approx(0.3, abs=1e-3)


def test_each_tone_alone():
    time = np.linspace(0, 100e-9, 20001)
    values = (0.3 * np.cos(2 * math.pi * F_IF * time)
              + 0.004 * np.cos(2 * math.pi * 387.5e6 * time))
    assert abs(tone_phasor(time, values, 387.5e6, 20e-9, 100e-9)) \
        == pytest.approx(0.004, rel=1e-3)


def test_window_edges_are_interpolated():
    # Samples 2 ns apart do not fall on the window ends at 21 ns and 101 ns.
    time = np.arange(0, 111e-9, 2e-9)
    values = np.where(time < 21e-9, 5.0, 1.0)
    phasor = tone_phasor(time, values, F_IF, 21e-9, 101e-9)
    # The single 2 ns ramp from 5 to 1 starts at 20 ns, so the window sees
    # 3 at 21 ns falling to 1 at 22 ns: a 1 ns triangle of height 2.
    omega = 2 * math.pi * F_IF
    fine = np.linspace(21e-9, 22e-9, 100001)
    expected = 2 / 80e-9 * np.trapezoid(
        2 * (22e-9 - fine) / 1e-9 * np.exp(-1j * omega * fine), fine)
    assert phasor == pytest.approx(expected, rel=1e-6)


def test_window_not_whole_periods_fails():
    time = uneven_time()
    values = np.cos(2 * math.pi * F_IF * time)
    with pytest.raises(ValueError, match="not a whole number"):
        tone_phasor(time, values, F_IF, 20e-9, 90e-9)
    with pytest.raises(ValueError, match="not a whole number"):
        tone_phasor(time, values, 137.5e6, 20e-9, 20e-9 + 10.5 / 137.5e6)


def test_window_outside_data_fails():
    time = uneven_time(stop=90e-9)
    values = np.cos(2 * math.pi * F_IF * time)
    with pytest.raises(ValueError, match="outside the data"):
        tone_phasor(time, values, F_IF, 20e-9, 100e-9)
    with pytest.raises(ValueError, match="outside the data"):
        tone_phasor(time[100:], values[100:], F_IF, 0, 80e-9)


def test_reversed_window_fails():
    time = uneven_time()
    values = np.cos(2 * math.pi * F_IF * time)
    with pytest.raises(ValueError):
        tone_phasor(time, values, F_IF, 100e-9, 20e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(np.arange(v.size) == 9, np.nan, v)), "NaN"),
    (lambda t, v: (t[::-1], v), "not increasing"),
    (lambda t, v: (t, v[:-1]), "equal"),
])
def test_bad_samples_fail(change, message):
    time = uneven_time()
    values = np.cos(2 * math.pi * F_IF * time)
    time, values = change(time, values)
    with pytest.raises(ValueError, match=message):
        tone_phasor(time, values, F_IF, 0, 80e-9)


def test_piecewise_linear_integral_is_exact():
    # Steps from 0.1 ps to 4 ns cover both the series and the closed form.
    rng = np.random.default_rng(7)
    steps = np.exp(rng.uniform(np.log(1e-13), np.log(4e-9), size=400))
    time = np.concatenate(([0], np.cumsum(steps)))
    values = rng.normal(size=time.size)
    frequency = 137.5e6
    stop = 11 / frequency
    fine = np.union1d(time[time < stop], np.linspace(0, stop, 2_000_001))
    dense = np.interp(fine, time, values)
    expected = 2 / stop * np.trapezoid(
        dense * np.exp(-2j * math.pi * frequency * fine), fine)
    assert tone_phasor(time, values, frequency, 0, stop) \
        == pytest.approx(expected, rel=1e-6)
