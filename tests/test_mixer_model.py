import dataclasses
import math

import numpy as np
import pytest

from model import mixer_model, sine_table
from model.mixer_model import OFF, ON, OUT_N, OUT_P

CLOCK = 1e-9
STAIRCASE = np.array([0, 90, 127, 90, 0, -90, -127, -90], dtype=float)
UNITS = [1, 2, 4, 8, 16, 32, 64, 0.5, 0.5]
HALF_A, HALF_B = 7, 8


def rule_output(group, magnitude, sign):
    """Output of one group under the offset-binary steering, written out from its rule."""
    bit = [(magnitude >> i) & 1 for i in range(7)]
    if group < 6:
        to_p = bit[group + 1] ^ sign
    elif group == 6:
        to_p = 1 - sign
    elif group == HALF_A:
        to_p = bit[0] | sign
    else:
        to_p = (1 - bit[0]) & sign
    return OUT_P if to_p else OUT_N


# Closed forms at FCW 128
#
# With time t in clocks and T = 8, the ideal differential LO in units is the staircase x_m
# held for one clock, so its coefficient is L[n] = X[n] (1 - e^(-j 2 pi n / 8)) / (j 2 pi n)
# with X the DFT of x_m. The gains at 137.5 and 387.5 MHz are Z g_unit L[-1] and Z g_unit
# L[-3], conjugates of L[1] and L[3], so HRR3 = |L[1]| / |L[3]|.
#
# Each edge below is (t_s, D, tau): at t_s the group's current starts or stops flowing into
# one output, which steps the differential current by D units, and the edge comes tau late.
# The late edge removes a pulse of height D and width tau that starts at t_s. Its coefficient
# is
#   E[n] = -D e^(-j 2 pi n t_s / T) (1 - e^(-j 2 pi n tau / T)) / (j 2 pi n),
# and E adds to L. A weight error of e on a group adds e times that group's own differential
# waveform, whose coefficient is the sum of D e^(-j 2 pi n t_s / T) / (j 2 pi n) over its
# edges.
#
# The code of the second half period is the negative of the first, and every bit then sits
# on the other output. At odd n a bit's edge at t_s + 4 therefore weighs exactly as the edge
# of the other kind at t_s, and a late turn-on into out_p moves HRR3 as much as a late
# turn-off from it. A handover's on and off edges fall at the same t_s with the same D, so
# they enter as a pair. The coefficient tests of a single output below tell the edges apart.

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


# Bit 6 (64 units) is on out_p from clock 0 to 4 and on out_n from clock 4 to 8. Its edges,
# in the order (out_p on, out_n off) at 0 and (out_p off, out_n on) at 4.
def bit6_edges(on=0.0, off=0.0):
    return [(0, 64, on), (0, 64, off), (4, -64, off), (4, -64, on)]


# bit 5 (32 units) is on out_p from clock 1 to 5 and on out_n from clock 5 to 9
def bit5_edges(on=0.0, off=0.0):
    return [(1, 32, on), (1, 32, off), (5, -32, off), (5, -32, on)]


def skewed_bank(group, shifts):
    """Ideal bank with delays[group, x, e] = shifts[(x, e)] in seconds."""
    delays = np.zeros((9, 2, 2))
    for (x, event), shift in shifts.items():
        delays[group, x, event] = shift
    return dataclasses.replace(mixer_model.ideal_bank(), delays=delays)


# Time-domain reference
#
# With a flat load R and a constant conductance y per unit path, every output is memoryless,
# v_x = R a_x v_g / (1 + R y c_x), and a_x and c_x are constant between edges. We build the
# delayed pulses of every group from the code stream, integrate the output against the IF
# tone exactly on each interval, and sum over enough code periods that every other tone
# cancels.

def reference_gain(bank, fcw, f_rf, f_if, resistance, admittance=0.0, phase=0.0):
    steps = mixer_model.period(fcw)
    duration = steps * CLOCK
    words = [sine_table.sample(m * fcw) for m in range(steps)]

    def destination(k, t):
        magnitude = words[math.floor(t / CLOCK) % steps] & 0x7F
        sign = words[math.floor((t - bank.sign_delay) / CLOCK) % steps] >> 7
        return rule_output(k, magnitude, sign)

    # undelayed switching instants and the state after each
    instants = sorted({round(m * CLOCK, 18) for m in range(steps)}
                      | {round((m * CLOCK + bank.sign_delay) % duration, 18) % duration
                         for m in range(steps)})
    guard = 1e-3 * CLOCK * min(1.0, min(b - a for a, b in zip(instants, instants[1:])) / CLOCK)

    # delayed pulses of each group into each output
    pulses = {}
    for k in range(9):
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
            for k in range(9):
                for start, end in pulses[k, x]:
                    if (middle - start) % duration < end - start:
                        weight += bank.weights[k]
                        units += UNITS[k]
            factor.append(resistance * weight / (1 + resistance * admittance * units))
        difference = factor[0] - factor[1]

        # cos(w t + phase) against e^(-j w_if t)
        total += difference / 2 * (np.exp(1j * phase) * integral(omega_rf - omega_if, t0, t1)
                                   + np.exp(-1j * phase) * integral(-omega_rf - omega_if, t0, t1))

    return 2 * total / window / np.exp(1j * phase)


def flat_bank(bank, admittance):
    return dataclasses.replace(bank, unit_admittance=lambda f: np.full(np.shape(f), admittance))


# Steering decode

def all_codes():
    magnitude = np.tile(np.arange(128), 2)
    sign = np.repeat([0, 1], 128)
    return magnitude, sign


def test_decode_follows_the_rule_for_every_code():
    magnitude, sign = all_codes()
    outputs = mixer_model.destinations(magnitude, sign)
    assert outputs.shape == (256, 9)
    expected = [[rule_output(k, int(m), int(s)) for k in range(9)]
                for m, s in zip(magnitude, sign)]
    assert outputs.tolist() == expected

    # every code is reached exactly: the signed unit sum is the signed code
    side = np.where(outputs == OUT_P, 1.0, -1.0)
    assert np.array_equal(side @ np.array(UNITS), np.where(sign == 1, -magnitude, magnitude))


def test_on_counts_of_the_two_outputs_add_to_128():
    outputs = mixer_model.destinations(*all_codes())
    on_p = (outputs == OUT_P) @ np.array(UNITS)
    on_n = (outputs == OUT_N) @ np.array(UNITS)
    assert np.all(on_p + on_n == 128)
    assert on_p.min() == pytest.approx(0.5) and on_p.max() == pytest.approx(127.5)

    # With each group's four edges at one delay of its own, c_p + c_n stays at 128 between
    # the edges too, so its ripple lines vanish
    delays = np.repeat(np.linspace(-20e-12, 30e-12, 9), 4).reshape(9, 2, 2)
    bank = dataclasses.replace(mixer_model.ideal_bank(), delays=delays, sign_delay=0.3e-9)
    for fcw in (128, 127, 120):
        units = mixer_model.SteeringSpectrum(bank, fcw).coefficients(np.arange(-40, 41))[1]
        total = units[OUT_P] + units[OUT_N]
        assert total[40] == pytest.approx(128, abs=1e-9)
        assert np.max(np.abs(np.delete(total, 40))) < 1e-9


def test_steering_follows_the_code_walk():
    steering = mixer_model.steering(128)
    assert steering.shape == (8, 9)
    P, N = OUT_P, OUT_N

    # +90 is magnitude bits 6, 4, 3 and 1: 109 units on out_p and 19 on out_n
    assert list(steering[1]) == [P, N, P, P, N, P, P, N, N]
    assert list(steering[6]) == [N] * 7 + [P, N]
    assert list(steering[0]) == [N] * 6 + [P, N, N]
    assert list(steering[4]) == [P] * 6 + [N, P, P]


@pytest.mark.parametrize("magnitude, sign", [
    ([128], [0]),
    ([-1], [0]),
    ([5], [2]),
    ([5, 6], [0]),
    ([[5]], [[0]]),
])
def test_decode_rejects_bad_codes(magnitude, sign):
    with pytest.raises(ValueError):
        mixer_model.destinations(np.array(magnitude), np.array(sign))


def test_decode_rejects_fractional_codes():
    with pytest.raises(TypeError):
        mixer_model.destinations(np.array([5.0]), np.array([0]))


# Ideal bank

def test_ideal_bank_gives_the_table_quantization():
    bank = mixer_model.ideal_bank()
    assert bank.weights.shape == (9,)
    assert bank.weights == pytest.approx(100e-6 * np.array(UNITS))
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


# Skew and weight errors against the closed forms

def test_skew_of_bit_6():
    # For odd n the four edges sum to 256 units, so |E[3]| is close to 256 tau / T. At 20 ps
    # that is 0.64 units against |L[1]| = 61.9, 40 dB down, on top of the quantization line
    # 61 dB down: HRR3 is 39.1 dB.
    tau = 20e-12
    bank = skewed_bank(6, {(x, e): tau for x in (OUT_P, OUT_N) for e in (ON, OFF)})
    expected = closed_form_hrr3(lambda n: pulse_coefficient(n, bit6_edges(tau / CLOCK,
                                                                          tau / CLOCK)))
    assert expected == pytest.approx(39.09, abs=0.01)
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)

    # twice the skew is 6 dB worse
    doubled = closed_form_hrr3(lambda n: pulse_coefficient(n, bit6_edges(2 * tau / CLOCK,
                                                                         2 * tau / CLOCK)))
    assert expected - doubled > 5


def test_skew_of_bit_5_on_and_off_edges():
    # Early turn-ons and late turn-offs of bit 5 take 2.5 ps off its handovers on balance,
    # which here cancels part of the quantization line
    early, late = 15e-12, -10e-12
    bank = skewed_bank(5, {(OUT_P, ON): early, (OUT_N, ON): early,
                           (OUT_P, OFF): late, (OUT_N, OFF): late})
    expected = closed_form_hrr3(lambda n: pulse_coefficient(n, bit5_edges(early / CLOCK,
                                                                          late / CLOCK)))
    assert expected == pytest.approx(69.48, abs=0.01)
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)

    # the same skew late moves HRR3 the other way
    delayed = closed_form_hrr3(lambda n: pulse_coefficient(n, bit5_edges(-early / CLOCK,
                                                                         -late / CLOCK)))
    assert expected - delayed > 10
    opposite = skewed_bank(5, {(OUT_P, ON): -early, (OUT_N, ON): -early,
                               (OUT_P, OFF): -late, (OUT_N, OFF): -late})
    assert mixer_model.hrr_db(opposite, 128, 3) == pytest.approx(delayed, abs=0.01)


@pytest.mark.parametrize("edge", [(OUT_P, ON), (OUT_P, OFF), (OUT_N, ON), (OUT_N, OFF)])
def test_skew_of_one_edge(edge):
    # every one of bit 6's four edges is worth a 64 unit pulse at clock 0 at odd n
    tau = 30e-12
    expected = closed_form_hrr3(lambda n: pulse_coefficient(n, [(0, 64, tau / CLOCK)]))
    assert expected == pytest.approx(46.59, abs=0.01)
    assert mixer_model.hrr_db(skewed_bank(6, {edge: tau}), 128, 3) == pytest.approx(
        expected, abs=0.01)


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
    assert high == pytest.approx(51.56, abs=0.01)
    assert low == pytest.approx(53.81, abs=0.01)


def test_weight_error_of_half_a():
    # Half A is on out_p in clocks 2 and 4 to 7 and on out_n in clocks 0, 1 and 3, a
    # differential waveform of +-0.5 units whose steps are +1 at 2 and 4 and -1 at 3 and 0.
    edges = [(2, 1.0, 0), (3, -1.0, 0), (4, 1.0, 0), (8, -1.0, 0)]
    error = 0.2
    weights = mixer_model.ideal_bank().weights.copy()
    weights[HALF_A] *= 1 + error
    bank = dataclasses.replace(mixer_model.ideal_bank(), weights=weights)
    expected = closed_form_hrr3(lambda n: error * step_coefficient(n, edges))
    assert abs(expected - closed_form_hrr3(lambda n: 0)) > 0.3
    assert mixer_model.hrr_db(bank, 128, 3) == pytest.approx(expected, abs=0.01)


# Single outputs against the closed forms

def test_single_output_coefficients_of_bit_6():
    # Only bit 6 carries weight, and its four edges differ. Into out_p flows w from on_p to
    # 4 + off_p clocks, into out_n from 4 + on_n to 8 + off_n, so
    #   A_x[n] = w (e^(-j 2 pi n t_start / T) - e^(-j 2 pi n t_stop / T)) / (j 2 pi n).
    # The unit counts C_x hold every group, and the skew changes them by the same form with
    # 64 units less that of the edges on time.
    shifts = {(OUT_P, ON): 30e-12, (OUT_P, OFF): -10e-12,
              (OUT_N, ON): 5e-12, (OUT_N, OFF): 20e-12}
    weight = 6.4e-3
    weights = np.zeros(9)
    weights[6] = weight
    harmonics = np.array([-3, -1, 1, 2, 3, 5, 0])
    n = harmonics[:-1]

    def spectrum(chosen):
        bank = dataclasses.replace(skewed_bank(6, chosen), weights=weights)
        return mixer_model.SteeringSpectrum(bank, 128).coefficients(harmonics)

    def pulse(x, scale, chosen):
        start = 4 * (x == OUT_N) + chosen.get((x, ON), 0.0) / CLOCK
        stop = 4 + 4 * (x == OUT_N) + chosen.get((x, OFF), 0.0) / CLOCK
        return scale * (np.exp(-2j * np.pi * n * start / 8)
                        - np.exp(-2j * np.pi * n * stop / 8)) / (2j * np.pi * n)

    result, unskewed = spectrum(shifts), spectrum({})
    for x in (OUT_P, OUT_N):
        assert result[0, x, :-1] == pytest.approx(pulse(x, weight, shifts), rel=1e-9,
                                                  abs=1e-15)
        assert result[1, x, :-1] - unskewed[1, x, :-1] == pytest.approx(
            pulse(x, 64, shifts) - pulse(x, 64, {}), rel=1e-9, abs=1e-12)

    # the mean of each output is its share of the period
    assert result[0, OUT_P, -1] == pytest.approx(weight * (4 + (-10e-12 - 30e-12) / CLOCK) / 8)
    assert result[0, OUT_N, -1] == pytest.approx(weight * (4 + (20e-12 - 5e-12) / CLOCK) / 8)
    assert result[1, :, -1] - unskewed[1, :, -1] == pytest.approx(
        [64 * -40e-12 / CLOCK / 8, 64 * 15e-12 / CLOCK / 8])

    # the on and off edges swapped give other coefficients
    swapped = spectrum({(x, 1 - e): shift for (x, e), shift in shifts.items()})
    assert np.max(np.abs(swapped[0] - result[0])) > 1e-2 * np.max(np.abs(result[0]))


# Unit admittance and load

def mismatched_bank():
    bank = mixer_model.ideal_bank(unit_gm=150e-6)
    weights = bank.weights * (1 + 0.01 * np.sin(np.arange(9)))
    delays = np.zeros((9, 2, 2))
    delays[3, OUT_P, ON] = 25e-12
    delays[6, OUT_N, OFF] = -15e-12
    delays[0] = 40e-12
    delays[HALF_A, OUT_P, OFF] = 12e-12
    delays[HALF_B, OUT_N, ON] = -8e-12
    return dataclasses.replace(bank, weights=weights, delays=delays)


@pytest.mark.parametrize("f_rf", [137.5e6, 387.5e6, 637.5e6])
def test_admittance_against_the_time_domain(f_rf):
    resistance, admittance = 1.2e3, 0.4e-6
    assert 128 * admittance * resistance < 0.1

    bank = dataclasses.replace(flat_bank(mismatched_bank(), admittance),
                               node_impedance=lambda f: np.full(np.shape(f), resistance))
    expected = reference_gain(bank, 128, f_rf, 12.5e6, resistance, admittance)
    without = reference_gain(bank, 128, f_rf, 12.5e6, resistance)

    # the feedback moves these gains by 3.6% to 10%
    assert abs(expected / without - 1) > 0.03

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
#
# A sign that comes late puts the new magnitude under the old sign for that time, and the
# decode steers that pair to its own signed level exactly, whatever the groups' outputs.

def late_sign():
    return dataclasses.replace(mixer_model.ideal_bank(), sign_delay=0.5e-9)


def test_late_sign_is_harmless_at_fcw_128():
    # the sign changes only where the magnitude is 0, and +0 and -0 are one level
    assert mixer_model.hrr_db(late_sign(), 128, 3) == pytest.approx(
        mixer_model.hrr_db(mixer_model.ideal_bank(), 128, 3), abs=1e-9)


@pytest.mark.parametrize("fcw, expected", [(127, 15.98), (120, 17.23)])
def test_late_sign_off_fcw_128(fcw, expected):
    bank = late_sign()
    assert mixer_model.hrr_db(bank, fcw, 3) == pytest.approx(expected, abs=0.01)

    f_lo = mixer_model.lo_frequency(fcw)
    for order in (1, 3):
        f_rf = order * f_lo + f_lo / 10
        assert mixer_model.conversion_gain(bank, fcw, f_rf, f_lo / 10) == pytest.approx(
            reference_gain(bank, fcw, f_rf, f_lo / 10, 1e3), rel=1e-6)


def test_late_sign_with_admittance_against_the_time_domain():
    resistance, admittance = 1.2e3, 0.4e-6
    bank = dataclasses.replace(flat_bank(late_sign(), admittance),
                               node_impedance=lambda f: np.full(np.shape(f), resistance))
    f_lo = mixer_model.lo_frequency(127)
    f_rf = 3 * f_lo + f_lo / 10
    expected = reference_gain(bank, 127, f_rf, f_lo / 10, resistance, admittance)
    assert mixer_model.conversion_gain(bank, 127, f_rf, f_lo / 10) == pytest.approx(
        expected, rel=1e-3)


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
    {"weights": np.ones(7)},
    {"weights": np.ones(10)},
    {"weights": [1.0, 2, 4, 8, 16, 32, 64, 0.5, np.nan]},
    {"delays": np.zeros((7, 2, 2))},
    {"delays": np.zeros((9, 2))},
    {"delays": np.zeros((9, 3, 2))},
    {"delays": np.full((9, 2, 2), np.inf)},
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
