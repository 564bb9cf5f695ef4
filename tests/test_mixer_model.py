import dataclasses
import math

import numpy as np
import pytest

from model import mixer_model, sine_table
from model.mixer_model import DUMP, OFF, ON, OUT_N, OUT_P

CLOCK = 1e-9
STAIRCASE = np.array([0, 90, 127, 90, 0, -90, -127, -90], dtype=float)


# Closed forms at FCW 128
#
# With time t in clocks and T = 8, the ideal differential LO in units is the staircase x_m
# held for one clock, so its coefficient is L[n] = X[n] (1 - e^(-j 2 pi n / 8)) / (j 2 pi n)
# with X the DFT of x_m. The gains at 137.5 and 387.5 MHz are Z g_unit L[-1] and Z g_unit
# L[-3], conjugates of L[1] and L[3], so HRR3 = |L[1]| / |L[3]|.
#
# Moving one edge of a bit (a step of D units at t_s) by tau removes a pulse of height D and
# width tau that starts at t_s. Its coefficient is
#   E[n] = -D e^(-j 2 pi n t_s / T) (1 - e^(-j 2 pi n tau / T)) / (j 2 pi n),
# and E adds to L. A weight error of e on bit k adds e times that bit's own waveform, whose
# coefficient is the sum of D e^(-j 2 pi n t_s / T) / (j 2 pi n) over its steps.

def staircase_coefficient(n):
    m = np.arange(8)
    spectrum = np.sum(STAIRCASE * np.exp(-2j * np.pi * n * m / 8))
    return spectrum * (1 - np.exp(-2j * np.pi * n / 8)) / (2j * np.pi * n)


def pulse_coefficient(n, edges):
    """Coefficient of the pulses that the moved edges (t_s, D, tau) take away, t in clocks."""
    return sum(-size * np.exp(-2j * np.pi * n * time / 8)
               * (1 - np.exp(-2j * np.pi * n * shift / 8)) / (2j * np.pi * n)
               for time, size, shift in edges)


def step_coefficient(n, edges):
    return sum(size * np.exp(-2j * np.pi * n * time / 8) / (2j * np.pi * n)
               for time, size, _ in edges)


def closed_form_hrr3(error):
    """HRR3 of the staircase plus an error whose coefficient is error(n)."""
    return 20 * math.log10(abs(staircase_coefficient(1) + error(1))
                           / abs(staircase_coefficient(3) + error(3)))


# bit 6 (64 units) goes to out_p from clock 1 to 4 and to out_n from clock 5 to 8
def bit6_edges(on=0.0, off=0.0):
    return [(1, 64, on), (4, -64, off), (5, -64, on), (8, 64, off)]


# bit 5 (32 units) goes to out_p in clock 2 and to out_n in clock 6
def bit5_edges(on=0.0, off=0.0):
    return [(2, 32, on), (3, -32, off), (6, -32, on), (7, 32, off)]


def skewed_bank(bit, shifts):
    """Ideal bank with delays[bit, x, e] = shifts[(x, e)] in seconds."""
    delays = np.zeros((7, 2, 2))
    for (x, event), shift in shifts.items():
        delays[bit, x, event] = shift
    return dataclasses.replace(mixer_model.ideal_bank(), delays=delays)


# Time-domain reference
#
# With a flat load R and a constant conductance y per unit path, every output is memoryless,
# v_x = R a_x v_g / (1 + R y c_x), and a_x and c_x are constant between edges. We build the
# delayed pulses of every bit from the code stream, integrate the output against the IF tone
# exactly on each interval, and sum over enough code periods that every other tone cancels.

def reference_gain(bank, fcw, f_rf, f_if, resistance, admittance=0.0, phase=0.0):
    steps = mixer_model.period(fcw)
    duration = steps * CLOCK
    words = [sine_table.sample(m * fcw) for m in range(steps)]

    def destination(k, t):
        magnitude = words[math.floor(t / CLOCK) % steps]
        sign = words[math.floor((t - bank.sign_delay) / CLOCK) % steps] >> 7
        if not magnitude >> k & 1:
            return DUMP
        return OUT_N if sign else OUT_P

    # undelayed switching instants and the state after each
    instants = sorted({round(m * CLOCK, 18) for m in range(steps)}
                      | {round((m * CLOCK + bank.sign_delay) % duration, 18) % duration
                         for m in range(steps)})
    guard = 1e-3 * CLOCK * min(1.0, min(b - a for a, b in zip(instants, instants[1:])) / CLOCK)

    # delayed pulses of each bit into each output
    pulses = {}
    for k in range(7):
        states = [destination(k, t + guard) for t in instants]
        for x in (OUT_P, OUT_N):
            found = []
            if all(state == x for state in states):
                found.append((0.0, duration))
            for i, t in enumerate(instants):
                if states[i] != x or states[i - 1] == x:
                    continue
                j = 1
                while states[(i + j) % len(instants)] == x:
                    j += 1
                end = instants[(i + j) % len(instants)] + duration * ((i + j) // len(instants))
                found.append((t + bank.delays[k, x, ON], end + bank.delays[k, x, OFF]))
            pulses[k, x] = found

    # intervals between every pulse edge, folded into one period
    cuts = {0.0, duration}
    for found in pulses.values():
        for start, end in found:
            cuts |= {start % duration, end % duration}
    cuts = sorted(cuts)

    # integration window: whole periods in which the image tones cancel too
    cycles = (f_rf + f_if) * duration
    periods = next(p for p in range(1, 200) if abs(cycles * p - round(cycles * p)) < 1e-6)
    window = periods * duration

    def integral(omega, t0, t1):
        shifts = np.exp(1j * omega * duration * np.arange(periods)).sum()
        if abs(omega) * duration < 1e-12:
            return (t1 - t0) * periods
        return (np.exp(1j * omega * t1) - np.exp(1j * omega * t0)) / (1j * omega) * shifts

    omega_rf = 2 * np.pi * f_rf
    omega_if = 2 * np.pi * f_if
    total = 0j
    for t0, t1 in zip(cuts, cuts[1:]):
        if t1 - t0 <= 0:
            continue
        middle = (t0 + t1) / 2
        factor = []
        for x in (OUT_P, OUT_N):
            weight = units = 0.0
            for k in range(7):
                for start, end in pulses[k, x]:
                    if (middle - start) % duration < end - start:
                        weight += bank.weights[k]
                        units += 2 ** k
            factor.append(resistance * weight / (1 + resistance * admittance * units))
        difference = factor[0] - factor[1]

        # cos(w t + phase) against e^(-j w_if t)
        total += difference / 2 * (np.exp(1j * phase) * integral(omega_rf - omega_if, t0, t1)
                                   + np.exp(-1j * phase) * integral(-omega_rf - omega_if, t0, t1))

    return 2 * total / window / np.exp(1j * phase)


def flat_bank(bank, admittance):
    return dataclasses.replace(bank, unit_admittance=lambda f: np.full(np.shape(f), admittance))


# Ideal bank

def test_ideal_bank_gives_the_table_quantization():
    bank = mixer_model.ideal_bank()
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(61.1, abs=0.1)
    assert mixer_model.hrr_db(bank, 128, 5) == pytest.approx(65.5, abs=0.1)


def test_ideal_conversion_gain_is_the_lo_fundamental():
    bank = mixer_model.ideal_bank(unit_gm=100e-6)
    gain = mixer_model.conversion_gain(bank, 128, 137.5e6, 12.5e6)
    expected = 1e3 * 100e-6 * np.conj(staircase_coefficient(1))
    assert gain == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("fcw", [127, 120, 128])
def test_ideal_bank_matches_the_code_spectrum(fcw):
    # with no skew the LO lines are the DFT of the signed code stream times the hold factor
    steps = mixer_model.period(fcw)
    codes = [sine_table.signed_value(sine_table.sample(m * fcw)) for m in range(steps)]
    spectrum = np.fft.fft(codes)
    cycles = fcw // math.gcd(fcw, 1024)

    def line(n):
        return abs(spectrum[n % steps] * (1 - np.exp(-2j * np.pi * n / steps)) / n)

    bank = mixer_model.ideal_bank()
    for order in (3, 5):
        hrr = mixer_model.hrr_db(bank, fcw, order)
        assert math.isfinite(hrr)
        assert hrr == pytest.approx(20 * math.log10(line(cycles) / line(order * cycles)),
                                    abs=1e-6)


def test_steering_follows_the_code_walk():
    steering = mixer_model.steering(128)
    assert steering.shape == (8, 7)

    # code 90 is bits 6, 4, 3 and 1
    assert list(steering[1]) == [DUMP, OUT_P, DUMP, OUT_P, OUT_P, DUMP, OUT_P]
    assert list(steering[6]) == [OUT_N] * 7
    assert list(steering[0]) == [DUMP] * 7
    assert list(steering[4]) == [DUMP] * 7


# Skew and weight errors against the closed forms

def test_skew_of_bit_6():
    # For odd n the four edges sum to 128 (1 + e^(-j pi n / 4)), so |E[3]| is close to
    # 128 |1 + e^(-j 3 pi / 4)| tau / T = 98 tau / T units. At 20 ps that is 0.245 units
    # against |L[1]| = 61.9, 48 dB down, on top of the quantization line 61 dB down.
    tau = 20e-12
    bank = skewed_bank(6, {(x, e): tau for x in (OUT_P, OUT_N) for e in (ON, OFF)})
    expected = closed_form_hrr3(lambda n: pulse_coefficient(n, bit6_edges(tau / CLOCK,
                                                                          tau / CLOCK)))
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)

    # twice the skew is 6 dB worse
    doubled = closed_form_hrr3(lambda n: pulse_coefficient(n, bit6_edges(2 * tau / CLOCK,
                                                                         2 * tau / CLOCK)))
    assert expected - doubled > 5


def test_skew_of_bit_5_on_and_off_edges():
    early, late = 15e-12, -10e-12
    bank = skewed_bank(5, {(OUT_P, ON): early, (OUT_N, ON): early,
                           (OUT_P, OFF): late, (OUT_N, OFF): late})
    expected = closed_form_hrr3(lambda n: pulse_coefficient(n, bit5_edges(early / CLOCK,
                                                                          late / CLOCK)))
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)

    # swapping the on and off shifts moves HRR3 by about 10 dB
    swapped = closed_form_hrr3(lambda n: pulse_coefficient(n, bit5_edges(late / CLOCK,
                                                                         early / CLOCK)))
    assert abs(swapped - expected) > 5


def test_skew_of_one_edge():
    tau = 30e-12
    turn_on = closed_form_hrr3(lambda n: pulse_coefficient(n, [(1, 64, tau / CLOCK)]))
    turn_off = closed_form_hrr3(lambda n: pulse_coefficient(n, [(4, -64, tau / CLOCK)]))
    assert abs(turn_on - turn_off) > 3

    assert mixer_model.hrr_db(skewed_bank(6, {(OUT_P, ON): tau}), 128, 3) == pytest.approx(
        turn_on, abs=0.01)
    assert mixer_model.hrr_db(skewed_bank(6, {(OUT_P, OFF): tau}), 128, 3) == pytest.approx(
        turn_off, abs=0.01)


@pytest.mark.parametrize("error", [0.01, -0.01, 0.05])
def test_weight_error_of_bit_6(error):
    bank = mixer_model.ideal_bank()
    weights = bank.weights.copy()
    weights[6] *= 1 + error
    bank = dataclasses.replace(bank, weights=weights)

    expected = closed_form_hrr3(lambda n: error * step_coefficient(n, bit6_edges()))
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)


def test_weight_error_sign_is_visible():
    high = closed_form_hrr3(lambda n: 0.01 * step_coefficient(n, bit6_edges()))
    low = closed_form_hrr3(lambda n: -0.01 * step_coefficient(n, bit6_edges()))
    assert abs(high - low) > 10


# Unit admittance and load

def mismatched_bank():
    bank = mixer_model.ideal_bank(unit_gm=150e-6)
    weights = bank.weights * (1 + 0.01 * np.sin(np.arange(7)))
    delays = np.zeros((7, 2, 2))
    delays[3, OUT_P, ON] = 25e-12
    delays[6, OUT_N, OFF] = -15e-12
    delays[0] = 40e-12
    return dataclasses.replace(bank, weights=weights, delays=delays)


@pytest.mark.parametrize("f_rf", [137.5e6, 387.5e6, 637.5e6])
def test_admittance_against_the_time_domain(f_rf):
    resistance, admittance = 1.2e3, 0.4e-6
    assert 127 * admittance * resistance < 0.1

    bank = dataclasses.replace(flat_bank(mismatched_bank(), admittance),
                               node_impedance=lambda f: np.full(np.shape(f), resistance))
    expected = reference_gain(bank, 128, f_rf, 12.5e6, resistance, admittance)
    without = reference_gain(bank, 128, f_rf, 12.5e6, resistance)

    # the feedback moves these gains by 5% to a factor of 5
    assert abs(expected / without - 1) > 0.04

    # the truncation error falls with the span
    assert mixer_model.conversion_gain(bank, 128, f_rf, 12.5e6) == pytest.approx(
        expected, rel=1e-3)
    assert mixer_model.conversion_gain(bank, 128, f_rf, 12.5e6,
                                       span=8 * mixer_model.SPAN) == pytest.approx(
        expected, rel=1e-5)


def test_truncation_converges():
    resistance = 1e3
    capacitance = 1 / (2 * np.pi * resistance * 25e6)
    bank = dataclasses.replace(
        mismatched_bank(),
        unit_admittance=lambda f: 0.5e-6 + 2j * np.pi * f * 2e-15,
        node_impedance=lambda f: resistance / (1 + 2j * np.pi * f * resistance * capacitance))

    for fcw in (128, 127):
        for order in (3, 5):
            coarse = mixer_model.hrr_db(bank, fcw, order)
            fine = mixer_model.hrr_db(bank, fcw, order, span=2 * mixer_model.SPAN)
            assert coarse == pytest.approx(fine, abs=0.005)


@pytest.mark.parametrize("order", [1, 3])
def test_image_lands_at_fcw_120(order):
    # 2 f_rf is a multiple of f0 here, and a skew on out_p alone gives the LO the even line
    # that carries the image of the tone to the IF
    bank = skewed_bank(4, {(OUT_P, ON): 50e-12, (OUT_P, OFF): 20e-12})
    f_lo = mixer_model.lo_frequency(120)
    f_rf, f_if = order * f_lo + f_lo / 10, f_lo / 10

    gains = []
    for phase in (0.0, 1.0):
        gain = mixer_model.conversion_gain(bank, 120, f_rf, f_if, phase=phase)
        assert gain == pytest.approx(reference_gain(bank, 120, f_rf, f_if, 1e3, phase=phase),
                                     rel=1e-6)
        gains.append(gain)
    assert abs(gains[0] - gains[1]) > 1e-4 * abs(gains[0])


# Late sign

def late_sign():
    return dataclasses.replace(mixer_model.ideal_bank(), sign_delay=0.5e-9)


def test_late_sign_is_harmless_at_fcw_128():
    # the sign changes only where the magnitude is 0
    assert mixer_model.hrr_db(late_sign(), 128, 3) == pytest.approx(
        mixer_model.hrr_db(mixer_model.ideal_bank(), 128, 3), abs=1e-9)


@pytest.mark.parametrize("fcw, expected", [(127, 16.0), (120, 17.0)])
def test_late_sign_off_fcw_128(fcw, expected):
    bank = late_sign()
    assert mixer_model.hrr_db(bank, fcw, 3) == pytest.approx(expected, abs=3)

    f_lo = mixer_model.lo_frequency(fcw)
    for order in (1, 3):
        f_rf = order * f_lo + f_lo / 10
        assert mixer_model.conversion_gain(bank, fcw, f_rf, f_lo / 10) == pytest.approx(
            reference_gain(bank, fcw, f_rf, f_lo / 10, 1e3), rel=1e-6)


# Nonlinearity

def test_iip3_of_a_pure_cubic():
    g1, g3 = 2e-3, -0.8e-3
    amplitude = math.sqrt(4 * g1 / (3 * abs(g3)))
    expected = 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)

    figure = mixer_model.iip3_dbm(mixer_model.ideal_bank(), [0.0, g1, 0.0, g3])
    assert figure == pytest.approx(expected, abs=0.2)

    # the square and fifth-order terms do not move the small-signal intercept
    figure = mixer_model.iip3_dbm(mixer_model.ideal_bank(), [1e-4, g1, 3e-4, g3, 0.0, 1e-4])
    assert figure == pytest.approx(expected, abs=0.2)


def test_iip3_follows_the_input_transfer():
    bank = dataclasses.replace(mixer_model.ideal_bank(),
                               input_transfer=lambda f: np.full(np.shape(f), 0.5))
    ideal = mixer_model.iip3_dbm(mixer_model.ideal_bank(), [0.0, 1e-3, 0.0, -1e-3])
    halved = mixer_model.iip3_dbm(bank, [0.0, 1e-3, 0.0, -1e-3])
    assert halved - ideal == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_iip3_needs_a_cubic_term():
    with pytest.raises(ValueError):
        mixer_model.iip3_dbm(mixer_model.ideal_bank(), [0.0, 1e-3, 1e-4, 0.0])
    with pytest.raises(ValueError):
        mixer_model.iip3_dbm(mixer_model.ideal_bank(), [0.0, 1e-3, 1e-4])


def test_fit_polynomial_recovers_the_coefficients():
    known = np.array([3e-5, 1.6e-4, -2e-4, -5e-4])
    v = np.linspace(-0.2, 0.2, 41)
    i = np.polynomial.polynomial.polyval(v, known)
    assert mixer_model.fit_polynomial(v, i, 3) == pytest.approx(known, rel=1e-9, abs=1e-15)

    fitted = mixer_model.fit_polynomial(v, i, 5)
    assert fitted[:4] == pytest.approx(known, rel=1e-7, abs=1e-12)
    assert fitted[4:] == pytest.approx([0, 0], abs=1e-9)


# Bad input

@pytest.mark.parametrize("v, i, order", [
    (np.linspace(-1, 1, 10), np.linspace(-1, 1, 9), 3),
    (np.linspace(-1, 1, 10).reshape(2, 5), np.linspace(-1, 1, 10).reshape(2, 5), 3),
    (np.array([0.0, 0.1, np.nan, 0.3, 0.4]), np.arange(5.0), 2),
    (np.arange(5.0), np.array([0.0, np.inf, 0.2, 0.3, 0.4]), 2),
    (np.arange(3.0), np.arange(3.0), 3),
    (np.ones(10), np.arange(10.0), 2),
    (np.arange(10.0), np.arange(10.0), 0),
    (np.arange(10.0), np.arange(10.0), 2.5),
])
def test_fit_polynomial_rejects_bad_input(v, i, order):
    with pytest.raises((ValueError, TypeError)):
        mixer_model.fit_polynomial(v, i, order)


@pytest.mark.parametrize("changes", [
    {"weights": np.ones(6)},
    {"weights": [1.0, 2, 4, 8, 16, 32, np.nan]},
    {"delays": np.zeros((7, 2))},
    {"delays": np.zeros((7, 3, 2))},
    {"delays": np.full((7, 2, 2), np.inf)},
    {"sign_delay": np.nan},
    {"node_impedance": 1e3},
])
def test_bank_rejects_bad_parameters(changes):
    with pytest.raises((ValueError, TypeError)):
        dataclasses.replace(mixer_model.ideal_bank(), **changes)


@pytest.mark.parametrize("call", [
    lambda bank: mixer_model.conversion_gain(bank, 128, -137.5e6, 12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 128, 137.5e6, -12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 128, math.nan, 12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 128, 137.5e6, math.inf),
    lambda bank: mixer_model.conversion_gain(bank, 128, 140e6, 12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 0, 137.5e6, 12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 1024, 137.5e6, 12.5e6),
    lambda bank: mixer_model.conversion_gain(bank, 128.0, 137.5e6, 12.5e6),
    lambda bank: mixer_model.hrr_db(bank, 128, 3, f_if=-1e6),
    lambda bank: mixer_model.hrr_db(bank, 128, 1),
    lambda bank: mixer_model.iip3_dbm(bank, [0, 1e-3, 0, -1e-3], df=-50e6),
    lambda bank: mixer_model.iip3_dbm(bank, [0, 1e-3, 0, np.nan]),
    lambda bank: mixer_model.iip3_dbm(bank, [0, 0, 0, -1e-3]),
])
def test_calls_reject_bad_arguments(call):
    with pytest.raises((ValueError, TypeError)):
        call(mixer_model.ideal_bank())


@pytest.mark.parametrize("name", ["unit_admittance", "node_impedance", "input_transfer"])
def test_non_finite_callables_raise(name):
    bank = dataclasses.replace(mixer_model.ideal_bank(),
                               **{name: lambda f: np.full(np.shape(f), np.nan)})
    with pytest.raises(ValueError):
        mixer_model.hrr_db(bank, 128, 3)


def test_diverging_feedback_raises():
    bank = flat_bank(mixer_model.ideal_bank(), 0.05)
    with pytest.raises(RuntimeError):
        mixer_model.hrr_db(bank, 128, 3)
