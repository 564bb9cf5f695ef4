import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from meas.conversion import (IF_FREQUENCY, LO_FREQUENCY, RF_TONES, WINDOW,
                             admittance_mixing_mv, gain_db, peak_swing_mv,
                             lo_ripple_mv, rejection_db, supply_power_mw,
                             worst_lo_ripple_mv)
from meas.ngspice_io import read_wrdata
from meas.spectrum import tone_phasor

CASES = Path(__file__).parent / "cases"


def tone_run(rf_frequency, output_amplitude, seed):
    """Pin tone of 10 mV and an output that settles at 15 ns."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0], np.cumsum(rng.uniform(5e-12, 25e-12, 9500))))
    pin = 0.01 * np.cos(2 * math.pi * rf_frequency * time + 0.3)
    output = (output_amplitude * np.cos(2 * math.pi * IF_FREQUENCY * time - 1.1)
              + 0.0002 * np.cos(2 * math.pi * rf_frequency * time))
    output = np.where(time < 15e-9, 0.2 * np.sin(3e8 * time), output)
    return time, pin, output


def test_known_ngspice_transient():
    # The case file was written for a window from 20 to 100 ns.
    # 10 mV at the pin with 30 degrees of sine phase, 2 x 20 mV at 12.5 MHz
    # across the outputs, and 1.2 V into 600 ohm.
    data = read_wrdata(CASES / "tran_known.txt")
    time = data["time"]
    window = (20e-9, 100e-9)
    pin = tone_phasor(time, data["v(pin)"], RF_TONES[1], *window)
    assert abs(pin) == pytest.approx(0.01, rel=1e-3)
    assert math.degrees(cmath.phase(pin)) == pytest.approx(-60, abs=0.1)

    output = data["v(out_p)"] - data["v(out_n)"]
    gain = gain_db(time, data["v(pin)"], output, RF_TONES[1], window=window)
    assert gain == pytest.approx(20 * math.log10(4), abs=0.01)

    power = supply_power_mw(time, 1.2, data["i(vdda)"], window=window)
    assert power == pytest.approx(2.4, rel=1e-6)


def test_gain_uses_window_and_tone_bins():
    time, pin, output = tone_run(RF_TONES[1], 0.04, seed=3)
    assert gain_db(time, pin, output, RF_TONES[1]) \
        == pytest.approx(20 * math.log10(4), abs=1e-3)


def test_rejection_of_third_and_fifth():
    gains = {order: gain_db(*tone_run(RF_TONES[order], amplitude, seed=order),
                            RF_TONES[order])
             for order, amplitude in ((1, 0.04), (3, 0.0004), (5, 0.0002))}
    assert rejection_db(gains[1], gains[3]) == pytest.approx(40, abs=0.01)
    assert rejection_db(gains[1], gains[5]) \
        == pytest.approx(20 * math.log10(200), abs=0.01)
    assert rejection_db(gains[3], gains[1]) == pytest.approx(-40, abs=0.01)


def test_missing_signal_fails():
    time, pin, output = tone_run(RF_TONES[1], 0.04, seed=4)
    with pytest.raises(ValueError, match="no pin signal"):
        gain_db(time, np.zeros_like(pin), output, RF_TONES[1])
    with pytest.raises(ValueError, match="no output signal"):
        gain_db(time, pin, np.zeros_like(output), RF_TONES[1])


def test_short_run_fails():
    time, pin, output = tone_run(RF_TONES[1], 0.04, seed=5)
    keep = time < 90e-9
    with pytest.raises(ValueError, match="outside the data"):
        gain_db(time[keep], pin[keep], output[keep], RF_TONES[1])


def test_power_over_window_only():
    time = np.linspace(0, 130e-9, 6501)
    current = -(2e-3 + 1e-3 * np.sin(2 * math.pi * IF_FREQUENCY * time))
    current = np.where(time < 15e-9, -10e-3, current)
    assert supply_power_mw(time, 1.2, current) == pytest.approx(2.4, rel=1e-6)
    assert supply_power_mw(time, np.full(time.size, 1.08), current) \
        == pytest.approx(2.16, rel=1e-6)


def test_power_with_wrong_current_sign_fails():
    time = np.linspace(0, 130e-9, 6501)
    with pytest.raises(ValueError, match="absorbs"):
        supply_power_mw(time, 1.2, np.full(time.size, 2e-3))


def ripple_run(amplitude, seed):
    """IF of 40 mV with an LO ripple of the given amplitude, settling at 15 ns."""
    time, _, output = tone_run(RF_TONES[1], 0.04, seed)
    output = output + amplitude * np.sin(2 * math.pi * LO_FREQUENCY * time + 0.7)
    return time, output


def test_lo_ripple_amplitude():
    time, output = ripple_run(0.03, seed=5)
    assert lo_ripple_mv(time, output) == pytest.approx(30, abs=0.05)
    time, output = ripple_run(0.0, seed=5)
    assert lo_ripple_mv(time, output) < 0.05


def test_worst_lo_ripple_in_both_orders():
    small, large = ripple_run(0.01, seed=6), ripple_run(0.025, seed=7)
    assert worst_lo_ripple_mv([small, large]) == pytest.approx(25, abs=0.05)
    assert worst_lo_ripple_mv([large, small]) == pytest.approx(25, abs=0.05)


def test_lo_ripple_without_runs_or_data_fails():
    with pytest.raises(ValueError):
        worst_lo_ripple_mv([])
    time, output = ripple_run(0.01, seed=8)
    with pytest.raises(ValueError):
        lo_ripple_mv(time[time < 50e-9], output[time < 50e-9])


def mixing_run(common, differential, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0], np.cumsum(rng.uniform(5e-12, 20e-12, 11000))))
    cm = common * np.cos(2 * math.pi * 137.5e6 * time + 0.4)
    diff = differential * np.cos(2 * math.pi * 262.5e6 * time - 0.7)
    wanted = 0.05 * np.cos(2 * math.pi * IF_FREQUENCY * time)
    return time, 0.6 + cm + diff / 2 + wanted, 0.6 + cm - diff / 2 - wanted


def test_admittance_mixing_voltages_known():
    time, out_p, out_n = mixing_run(7.45e-3, 17.5e-3)
    common, differential = admittance_mixing_mv(time, out_p, out_n, 3)
    assert common == pytest.approx(7.45, rel=1e-3)
    assert differential == pytest.approx(17.5, rel=1e-3)


def test_admittance_mixing_tells_common_from_differential():
    time, out_p, out_n = mixing_run(2e-3, 9e-3)
    # with out_n mirrored about vref, each tone moves to the other combination
    common, differential = admittance_mixing_mv(time, out_p, 1.2 - out_n, 3)
    assert common < 1e-3 and differential < 1e-3


def test_admittance_mixing_needs_whole_periods():
    time, out_p, out_n = mixing_run(1e-3, 1e-3)
    with pytest.raises(ValueError, match="whole number"):
        admittance_mixing_mv(time, out_p, out_n, 3, window=(45e-9, 124e-9))


def test_peak_swing_takes_the_worst_output_either_way():
    time = np.linspace(0, 130e-9, 2601)
    low = 0.6 + 0.02 * np.sin(2 * math.pi * 12.5e6 * time)
    high = 0.6 - 0.05 * np.sin(2 * math.pi * 12.5e6 * time)
    assert peak_swing_mv(time, [low, high], 0.6) == pytest.approx(50, rel=1e-3)
    assert peak_swing_mv(time, [high, low], 0.6) == pytest.approx(50, rel=1e-3)
    assert peak_swing_mv(time, [low], 0.6) == pytest.approx(20, rel=1e-3)


def test_peak_swing_outside_the_data_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="outside"):
        peak_swing_mv(time, [0.6 + 0 * time], 0.6)
