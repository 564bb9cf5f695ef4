"""Conversion gain, harmonic rejection and supply power of the mixer."""

import math

import numpy as np

from .spectrum import clip_window, tone_phasor

LO_FREQUENCY = 125e6
IF_FREQUENCY = 12.5e6
RF_TONES = {1: 137.5e6, 3: 387.5e6, 5: 637.5e6}

# One IF period, and 11, 31 and 51 periods of the three RF tones. The nco's first code reaches
# the bank at about 15 ns, and the window starts 30 ns later: the output's start-up transient
# (about 7 ns time constant) then leaves under 0.1 dB in the HRR figures.
WINDOW = (45e-9, 125e-9)


def gain_db(time, pin, output, rf_frequency, if_frequency=IF_FREQUENCY,
            window=WINDOW):
    """Gain from the pin tone at rf_frequency to the output at if_frequency.

    output is the differential output, out_p - out_n.
    """
    pin_amplitude = abs(tone_phasor(time, pin, rf_frequency, *window))
    output_amplitude = abs(tone_phasor(time, output, if_frequency, *window))
    if pin_amplitude == 0:
        raise ValueError(f"no pin signal at {rf_frequency:g} Hz")
    if output_amplitude == 0:
        raise ValueError(f"no output signal at {if_frequency:g} Hz")
    return 20 * math.log10(output_amplitude / pin_amplitude)


def rejection_db(wanted_gain_db, harmonic_gain_db):
    """Harmonic rejection: gain of the 137.5 MHz tone over the harmonic tone."""
    return wanted_gain_db - harmonic_gain_db


def supply_power_mw(time, voltage, current, window=WINDOW):
    """Mean power that one supply source delivers over the window, in mW.

    current is the ngspice branch current of the source, which flows into
    its positive terminal and so is negative while the source delivers.
    voltage can be an array or a number.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    points, volts = clip_window(time, voltage, *window)
    _, amperes = clip_window(time, current, *window)

    power = -volts * amperes
    mean = np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2
    mean /= window[1] - window[0]
    if mean < 0:
        raise ValueError(
            f"supply absorbs {-mean * 1e3:.4g} mW; the current must be the "
            "source's own branch current")
    return float(mean * 1e3)


def lo_ripple_mv(time, output, window=WINDOW):
    """Amplitude of the LO tone on the differential output, in mV."""
    return 1e3 * abs(tone_phasor(time, output, LO_FREQUENCY, *window))


def worst_lo_ripple_mv(runs, window=WINDOW):
    """Largest LO ripple over several (time, output) runs, in mV."""
    runs = list(runs)
    if not runs:
        raise ValueError("no runs to read the LO ripple from")
    return max(lo_ripple_mv(time, output, window) for time, output in runs)


def component_mv(time, values, frequency, window=WINDOW):
    """Amplitude of one tone of a waveform over the window, in mV."""
    return 1e3 * abs(tone_phasor(time, values, frequency, *window))


def admittance_mixing_mv(time, out_p, out_n, harmonic, window=WINDOW):
    """The outputs' common mode at the RF less twice the LO and their differential voltage at
    the RF less the LO, for the tone at harmonic times the LO plus the IF, in mV.

    These are the two voltages that a code-dependent output admittance mixes back to the IF.
    """
    out_p = np.asarray(out_p, dtype=float)
    out_n = np.asarray(out_n, dtype=float)
    rf = harmonic * LO_FREQUENCY + IF_FREQUENCY
    common = component_mv(time, (out_p + out_n) / 2, rf - 2 * LO_FREQUENCY, window)
    differential = component_mv(time, out_p - out_n, rf - LO_FREQUENCY, window)
    return common, differential


def peak_swing_mv(time, outputs, reference, window=WINDOW):
    """Largest excursion of any output from the reference voltage over the window, in mV."""
    time = np.asarray(time, dtype=float)
    worst = 0.0
    for values in outputs:
        _, samples = clip_window(time, values, *window)
        worst = max(worst, float(np.max(np.abs(samples - reference))))
    return 1e3 * worst
