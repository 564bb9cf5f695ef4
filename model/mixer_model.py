"""Error model of the mixer-DAC: the steered bank as a linear network switched once per clock."""

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from model import sine_table

CLOCK_PERIOD = 1e-9
PHASE_STEPS = 1 << sine_table.PHASE_BITS
SOURCE_RESISTANCE = 50.0

# groups of the bank: bits 0 to 6, then the two halves of the split unit
GROUP_NAMES = ("0", "1", "2", "3", "4", "5", "6", "ha", "hb")
GROUPS = len(GROUP_NAMES)
UNITS = np.array([1, 2, 4, 8, 16, 32, 64, 0.5, 0.5])
TOTAL_UNITS = 128
MAGNITUDE_BITS = 7
HALF_A, HALF_B = 7, 8

# outputs, in the order of the delay table's second index
OUT_P, OUT_N = 0, 1
ON, OFF = 0, 1

# The harmonic solution keeps the bins within SPAN of the tone. Only the y feedback needs
# them, and beyond 32 GHz they move HRR3 and HRR5 by less than 0.01 dB.
SPAN = 32e9

TOLERANCE = 1e-10
ITERATIONS = 100


def no_admittance(frequency):
    return np.zeros_like(frequency, dtype=complex)


def kilohm_load(frequency):
    return np.full_like(frequency, 1e3, dtype=complex)


def flat_transfer(frequency):
    return np.ones_like(frequency, dtype=complex)


@dataclass
class Bank:
    """Measured parameters of the bank, its drivers and its loads.

    weights are the groups' transconductances in A/V, in the order of GROUP_NAMES (bits 0 to
    6, half A, half B). delays[k, x, e] is the time from the clock edge to the moment group
    k's current starts (e = 0) or stops (e = 1) flowing into out_p (x = 0) or out_n (x = 1).
    The callables take an array of frequencies in Hz, never negative, and return complex
    values: unit_admittance is the change of an output's admittance per unit whose path to it
    is on, node_impedance the output's impedance with no unit path on, input_transfer the
    voltage on g per volt on the pin. The steering sign lags the magnitude by sign_delay
    seconds.
    """

    weights: np.ndarray
    delays: np.ndarray = field(default_factory=lambda: np.zeros((GROUPS, 2, 2)))
    unit_admittance: Callable = no_admittance
    node_impedance: Callable = kilohm_load
    input_transfer: Callable = flat_transfer
    sign_delay: float = 0.0

    def __post_init__(self):
        self.weights = np.array(self.weights, dtype=float)
        if self.weights.shape != (GROUPS,):
            raise ValueError(f"weights must hold {GROUPS} values, not shape "
                             f"{self.weights.shape}")
        if not np.all(np.isfinite(self.weights)):
            raise ValueError("weights must be finite")

        self.delays = np.array(self.delays, dtype=float)
        if self.delays.shape != (GROUPS, 2, 2):
            raise ValueError(f"delays must have shape ({GROUPS}, 2, 2), not {self.delays.shape}")
        if not np.all(np.isfinite(self.delays)):
            raise ValueError("delays must be finite")

        for name in ("unit_admittance", "node_impedance", "input_transfer"):
            if not callable(getattr(self, name)):
                raise TypeError(f"{name} must be a callable of frequency")

        self.sign_delay = float(self.sign_delay)
        if not math.isfinite(self.sign_delay):
            raise ValueError("sign_delay must be finite")


def ideal_bank(unit_gm=100e-6):
    """Binary weights, no skew, no unit admittance, a flat 1 kohm load and a flat input.

    Each half of the split unit gets half of unit_gm.
    """
    if not (math.isfinite(unit_gm) and unit_gm > 0):
        raise ValueError("unit_gm must be positive and finite")
    return Bank(weights=unit_gm * UNITS)


# Code stream

def period(fcw):
    """Clocks after which the code sequence of the nco repeats."""
    check_fcw(fcw)
    return PHASE_STEPS // math.gcd(fcw, PHASE_STEPS)


def lo_frequency(fcw):
    check_fcw(fcw)
    return fcw / PHASE_STEPS / CLOCK_PERIOD


def check_fcw(fcw):
    if isinstance(fcw, bool) or not isinstance(fcw, (int, np.integer)):
        raise TypeError(f"fcw must be an integer, not {fcw!r}")
    if not 0 < fcw < PHASE_STEPS:
        raise ValueError(f"fcw {fcw} is outside 1 to {PHASE_STEPS - 1}")


def codes(fcw):
    """Magnitude and sign that the nco produces for each clock of one period."""
    words = np.array([sine_table.sample(m * fcw) for m in range(period(fcw))])
    return words & 0x7F, words >> 7


def destinations(magnitude, sign):
    """Output of every group (OUT_P or OUT_N) for the given magnitudes and signs.

    Bit k < 6 goes to out_p when magnitude bit k + 1 differs from the sign, bit 6 when the
    sign is positive, half A when magnitude bit 0 or the sign is set, and half B when the sign
    is set and magnitude bit 0 is not. Out_p then holds 64 + c / 2 units and out_n 64 - c / 2
    for the signed code c. Returns shape (len, GROUPS).
    """
    magnitude = np.asarray(magnitude)
    sign = np.asarray(sign)
    if magnitude.ndim != 1 or magnitude.shape != sign.shape:
        raise ValueError(f"magnitude and sign must be 1-D of one length, not {magnitude.shape} "
                         f"and {sign.shape}")
    if not (np.issubdtype(magnitude.dtype, np.integer) and np.issubdtype(sign.dtype, np.integer)):
        raise TypeError("magnitude and sign must be integers")
    if np.any((magnitude < 0) | (magnitude >= 1 << MAGNITUDE_BITS)):
        raise ValueError("magnitude must lie in 0 to 127")
    if np.any((sign != 0) & (sign != 1)):
        raise ValueError("sign must be 0 or 1")

    bits = (magnitude[:, None] >> np.arange(MAGNITUDE_BITS)) & 1
    negative = sign == 1
    to_p = np.empty((magnitude.size, GROUPS), dtype=bool)
    to_p[:, :6] = (bits[:, 1:] == 1) != negative[:, None]
    to_p[:, 6] = ~negative
    to_p[:, HALF_A] = (bits[:, 0] == 1) | negative
    to_p[:, HALF_B] = (bits[:, 0] == 0) & negative
    return np.where(to_p, OUT_P, OUT_N)


def steering(fcw):
    """Per-clock output of each group over one period (OUT_P or OUT_N), shape (P, GROUPS)."""
    return destinations(*codes(fcw))


# Fourier coefficients of the steering waveforms

class SteeringSpectrum:
    """Exact Fourier coefficients of a_x(t) and c_x(t), the steered weights and unit counts.

    Every group is on one of the two outputs at every code, so c_p + c_n is 128 except where
    a group's edges into and out of the two outputs differ in delay. Every edge of group k
    into or out of x falls at m T_clock + offset + delay, where the offset is 0 for a
    magnitude edge and the fraction of sign_delay within a clock for a sign edge. So the
    edges that share one time offset make a DFT over m, read at n mod P.
    """

    def __init__(self, bank, fcw):
        self.period = period(fcw)
        self.duration = self.period * CLOCK_PERIOD
        magnitude, sign = codes(fcw)

        # segments within a clock
        clocks = bank.sign_delay / CLOCK_PERIOD
        whole = math.floor(clocks + 1e-6)
        fraction = (clocks - whole) * CLOCK_PERIOD
        if fraction < 1e-6 * CLOCK_PERIOD:
            offsets = [0.0]
            lengths = [CLOCK_PERIOD]
            signs = [np.roll(sign, whole)]
        else:
            offsets = [0.0, fraction]
            lengths = [fraction, CLOCK_PERIOD - fraction]
            signs = [np.roll(sign, whole + 1), np.roll(sign, whole)]

        # outputs in time order
        segments = len(offsets)
        where = np.stack([destinations(magnitude, s) for s in signs], axis=1)
        flat = where.reshape(self.period * segments, GROUPS)
        before = np.roll(flat, 1, axis=0).reshape(where.shape)

        # weighted DFT tables of weights and units, per output and edge time offset
        self.tables = ([{}, {}], [{}, {}])
        self.mean = np.zeros((2, 2))
        for x in (OUT_P, OUT_N):
            on_time = np.tensordot(where == x, lengths, axes=([1], [0]))
            starts = (before != x) & (where == x)
            stops = (before == x) & (where != x)
            pulses = starts.sum(axis=(0, 1))
            for k in range(GROUPS):
                fraction_on = on_time[:, k].sum() + pulses[k] * (bank.delays[k, x, OFF]
                                                                - bank.delays[k, x, ON])
                fraction_on /= self.duration
                self.mean[0, x] += bank.weights[k] * fraction_on
                self.mean[1, x] += UNITS[k] * fraction_on

                for s in range(segments):
                    for event, steps, size in ((ON, starts, 1.0), (OFF, stops, -1.0)):
                        if not steps[:, s, k].any():
                            continue
                        spectrum = size * np.fft.fft(steps[:, s, k].astype(float))
                        offset = offsets[s] + bank.delays[k, x, event]
                        for table, scale in zip((self.tables[0][x], self.tables[1][x]),
                                                (bank.weights[k], UNITS[k])):
                            table[offset] = table.get(offset, 0) + scale * spectrum

    def coefficients(self, harmonics):
        """A_x[n] (A/V) and C_x[n] (units) at the integer harmonics n, shape (2, 2, len(n))."""
        harmonics = np.asarray(harmonics, dtype=np.int64)
        result = np.zeros((2, 2, harmonics.size), dtype=complex)
        nonzero = harmonics != 0
        n = harmonics[nonzero]
        residue = n % self.period

        for quantity in range(2):
            for x in (OUT_P, OUT_N):
                total = np.zeros(n.size, dtype=complex)
                for offset, spectrum in self.tables[quantity][x].items():
                    total += np.exp(-2j * np.pi * n * (offset / self.duration)) * spectrum[residue]
                result[quantity, x, nonzero] = total / (2j * np.pi * n)
                result[quantity, x, ~nonzero] = self.mean[quantity, x]
        return result


# Harmonic transfer

def evaluate(function, frequency, name):
    """A callable of the bank at real frequencies, conjugated below zero."""
    values = np.asarray(function(np.abs(frequency)), dtype=complex)
    if values.shape != np.shape(frequency):
        if values.ndim != 0:
            raise ValueError(f"{name} returned shape {values.shape} for {np.shape(frequency)}")
        values = np.full(np.shape(frequency), values, dtype=complex)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is not finite at every frequency asked for")
    return np.where(np.asarray(frequency) < 0, np.conj(values), values)


def check_frequency(value, name):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, not {value!r}")


class Network:
    """The bank with its loads and drivers at one FCW, solved one input tone at a time."""

    def __init__(self, bank, fcw, span=SPAN):
        if not (math.isfinite(span) and span > 0):
            raise ValueError("span must be positive and finite")
        self.bank = bank
        self.spectrum = SteeringSpectrum(bank, fcw)
        self.fundamental = 1 / self.spectrum.duration

        # |n| up to 2^k - 1, so the convolution fits an FFT of 2^(k + 2) points
        self.order = (1 << int(math.log2(span / self.fundamental + 1))) - 1
        if self.order < 3:
            raise ValueError(f"a span of {span:g} Hz holds too few harmonics at this FCW")
        self.lags = None

    def bin(self, offset):
        """The integer n for which offset = n f0, or None."""
        ratio = offset / self.fundamental
        n = round(ratio)
        return n if abs(ratio - n) < 1e-6 else None

    def output(self, frequency, harmonics):
        """V_p - V_n at f + n f0 per volt of a gate tone e^(j 2 pi f t)."""
        harmonics = np.asarray(harmonics, dtype=np.int64)
        coarse = self.order // 2
        if np.any(np.abs(harmonics) > coarse):
            raise ValueError("the output frequency lies outside the span of the solution")

        bins = np.arange(-self.order, self.order + 1)
        admittance = evaluate(self.bank.unit_admittance, frequency + bins * self.fundamental,
                              "unit_admittance")

        # no unit admittance: the outputs follow the steered current directly
        if not np.any(admittance):
            impedance = evaluate(self.bank.node_impedance,
                                 frequency + harmonics * self.fundamental, "node_impedance")
            weights = self.spectrum.coefficients(harmonics)[0]
            return impedance * (weights[OUT_P] - weights[OUT_N])

        # The truncated feedback sum misses a tail that falls about as 1/order, because a_x
        # and c_x both jump. We solve at two orders and extrapolate that term away.
        fine = self.solve(frequency, self.order)[harmonics + self.order]
        rough = self.solve(frequency, coarse)[harmonics + coarse]
        ratio = (self.order + 1) / (coarse + 1)
        return (ratio * fine - rough) / (ratio - 1)

    def solve(self, frequency, order):
        """V_p - V_n at f + n f0 for |n| <= order, with the unit admittance feedback."""
        bins = np.arange(-order, order + 1)
        frequencies = frequency + bins * self.fundamental
        admittance = evaluate(self.bank.unit_admittance, frequencies, "unit_admittance")
        impedance = evaluate(self.bank.node_impedance, frequencies, "node_impedance")

        # coefficients at every lag of the finest solve, computed once
        if self.lags is None:
            self.lags = self.spectrum.coefficients(np.arange(-2 * self.order,
                                                             2 * self.order + 1))
        centre = 2 * self.order
        weights = self.lags[0][:, centre - order:centre + order + 1]
        lags = np.arange(-2 * order, 2 * order + 1)
        units = self.lags[1][:, centre - 2 * order:centre + 2 * order + 1]

        # circular convolution long enough that no lag within the span wraps
        size = 4 * (order + 1)
        kernels = np.zeros((2, size), dtype=complex)
        kernels[:, lags % size] = units
        kernels = np.fft.fft(kernels, axis=1)

        def convolve(values):
            circular = np.zeros((2, size), dtype=complex)
            circular[:, bins % size] = values
            return np.fft.ifft(kernels * np.fft.fft(circular, axis=1), axis=1)[:, bins % size]

        # fixed point of V = Z (A - C * (y V))
        drive = impedance * weights
        voltages = drive
        with np.errstate(over="ignore", invalid="ignore"):
            for _ in range(ITERATIONS):
                updated = drive - impedance * convolve(admittance * voltages)
                change = np.max(np.abs(updated - voltages))
                voltages = updated
                if not np.isfinite(change):
                    break
                if change <= TOLERANCE * np.max(np.abs(voltages)):
                    return voltages[OUT_P] - voltages[OUT_N]

        raise RuntimeError("the unit admittance feedback did not converge, "
                           f"so {TOTAL_UNITS} |y Z| is not small against 1")

    def response(self, f_in, f_out):
        """Output phasor at f_out per gate phasor U at f_in, as the pair (direct, image).

        The output is direct U + image conj(U). The image term is there when the tone's
        negative frequency also lands on f_out, which needs 2 f_in to be a multiple of f0.
        """
        direct = self.bin(f_out - f_in)
        image = self.bin(-f_out - f_in)
        if direct is None and image is None:
            raise ValueError(f"{f_in:g} Hz does not convert to {f_out:g} Hz at this FCW")
        wanted = [n for n in (direct, image) if n is not None]
        values = dict(zip(wanted, self.output(f_in, wanted)))
        return (values[direct] if direct is not None else 0j,
                np.conj(values[image]) if image is not None else 0j)

    def gain(self, f_rf, f_if, phase=0.0):
        """Pin to differential output at f_if, for a pin tone cos(2 pi f_rf t + phase)."""
        direct, image = self.response(f_rf, f_if)
        transfer = evaluate(self.bank.input_transfer, np.array([f_rf]), "input_transfer")[0]
        return direct * transfer + image * np.conj(transfer) * np.exp(-2j * phase)


def conversion_gain(bank, fcw, f_rf, f_if, *, phase=0.0, span=SPAN):
    """Complex gain from the pin tone at f_rf to the differential output at f_if.

    The time origin is the rising edge that takes the code of accumulator phase 0, and the
    pin tone is cos(2 pi f_rf t + phase). The phase matters only when 2 f_rf is a multiple of
    the code period's fundamental, because the tone's image then lands on f_if as well.
    """
    check_frequency(f_rf, "f_rf")
    check_frequency(f_if, "f_if")
    return complex(Network(bank, fcw, span).gain(f_rf, f_if, phase))


def hrr_db(bank, fcw, order, f_if=None, *, phase=0.0, span=SPAN):
    """Harmonic rejection of the given order, with the RF tones at order fLO + f_if."""
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 2:
        raise ValueError(f"order must be an integer of at least 2, not {order!r}")
    f_lo = lo_frequency(fcw)
    f_if = f_lo / 10 if f_if is None else f_if
    check_frequency(f_if, "f_if")

    network = Network(bank, fcw, span)
    wanted = abs(network.gain(f_lo + f_if, f_if, phase))
    unwanted = abs(network.gain(order * f_lo + f_if, f_if, phase))
    if wanted == 0:
        raise ValueError("the bank does not convert the fundamental tone")
    if unwanted == 0:
        return math.inf
    return 20 * math.log10(wanted / unwanted)


# Slice nonlinearity

def fit_polynomial(v, i, order):
    """Least-squares coefficients of i(v), constant term first.

    v is the gate voltage relative to the operating point, so the linear term is the slice gm.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"order must be a positive integer, not {order!r}")
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError(f"v and i must be 1-D arrays of one length, not {v.shape} and {i.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("v and i must be finite")
    if np.unique(v).size <= order:
        raise ValueError(f"a fit of order {order} needs more than {order} distinct voltages")

    coefficients, (_, rank, _, _) = np.polynomial.polynomial.polyfit(v, i, order, full=True)
    if rank < order + 1:
        raise ValueError("the voltage sweep does not determine every coefficient")
    return coefficients


def third_order_tones(gate_tones):
    """Phasors of v^3 at every positive frequency, for v = sum of Re(U e^(j 2 pi f t))."""
    exponentials = []
    for frequency, phasor in gate_tones:
        exponentials += [(frequency, phasor / 2), (-frequency, np.conj(phasor) / 2)]

    products = {}
    for f_a, u_a in exponentials:
        for f_b, u_b in exponentials:
            for f_c, u_c in exponentials:
                key = round(f_a + f_b + f_c, 3)
                products[key] = products.get(key, 0) + u_a * u_b * u_c
    return [(frequency, 2 * value) for frequency, value in products.items() if frequency > 0]


def iip3_dbm(bank, coefficients, fcw=128, df=50e6, f_if=None, *, span=SPAN):
    """Input-referred third-order intercept in dBm at the pin, from a two-tone test.

    Two equal tones at f1 = fLO + df/2 + f_if and f2 = fLO + df + f_if drive the pin. IIP3 is
    the pin power per tone, A^2 / (2 * 50 ohm), at which the small-signal output of tone 1 at
    f1 - fLO and the third-order output at f_if (every third-order product that reaches it)
    extrapolate to equal amplitude.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size < 4:
        raise ValueError("coefficients must list at least the terms up to v^3")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("coefficients must be finite")
    if coefficients[1] == 0:
        raise ValueError("the polynomial has no linear term")
    check_frequency(df, "df")

    f_lo = lo_frequency(fcw)
    f_if = f_lo / 10 if f_if is None else f_if
    check_frequency(f_if, "f_if")
    f1 = f_lo + df / 2 + f_if
    f2 = f_lo + df + f_if

    # gate tones for 1 V per tone at the pin
    transfer = evaluate(bank.input_transfer, np.array([f1, f2]), "input_transfer")
    gate_tones = list(zip((f1, f2), transfer))
    network = Network(bank, fcw, span)

    def output(tones, f_out):
        total = 0j
        for frequency, phasor in tones:
            if network.bin(f_out - frequency) is None and network.bin(-f_out - frequency) is None:
                continue
            direct, image = network.response(frequency, f_out)
            total += direct * phasor + image * np.conj(phasor)
        return total

    # the cubic term per unit of the linear one, as in every group
    cubic = coefficients[3] / coefficients[1]
    fundamental = abs(output(gate_tones, f1 - f_lo))
    intermodulation = abs(cubic * output(third_order_tones(gate_tones), f_if))
    if fundamental == 0:
        raise ValueError("tone 1 does not reach its output frequency")
    if intermodulation == 0:
        raise ValueError("no third-order product reaches the IF, so IIP3 is undefined")

    amplitude_squared = fundamental / intermodulation
    return 10 * math.log10(amplitude_squared / (2 * SOURCE_RESISTANCE) / 1e-3)
