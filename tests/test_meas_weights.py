import numpy as np
import pytest

from meas.weights import dnl_pass, dnl_steps, levels, step_name, worst_dnl

BINARY = [1, 2, 4, 8, 16, 32, 64, 0.5, 0.5]
HALF_A, HALF_B = 7, 8


def with_errors(errors, scale=1.0):
    """Binary weights plus errors in unit currents, group index to error."""
    weights = np.array(BINARY, dtype=float)
    for group, error in errors.items():
        weights[group] += error
    return scale * weights


def test_exact_binary_weights():
    assert np.array_equal(levels(BINARY), np.concatenate([np.arange(-127, 1), np.arange(128)]))
    assert np.all(dnl_steps(BINARY) == 0)
    assert worst_dnl(BINARY) == (0.0, 0)


def test_step_names():
    assert step_name(0) == "-127 to -126"
    assert step_name(126) == "-1 to -0"
    assert step_name(127) == "-0 to +0"
    assert step_name(128) == "+0 to +1"
    assert step_name(254) == "+126 to +127"


def test_bit5_unit_wired_to_bit4():
    # Bit 4 holds 17 units and bit 5 31. A group that changes sides moves the differential
    # level by twice its weight, so from +63 to +64 (bits 0 to 4 and half A to out_n, bit 5
    # to out_p) the level moves 2 * 31 - 2 * 32 - 1 = -3 units, a DNL of -4 LSB, and from
    # +31 to +32 it moves 2 * 17 - 2 * 15 - 1 = 3, a DNL of +2. The negative codes mirror
    # that, and the sum of the bits, hence the LSB, is unchanged.
    weights = with_errors({4: 1, 5: -1})
    steps = dnl_steps(weights)
    assert worst_dnl(weights) == (pytest.approx(4.0, abs=1e-12), 63)
    assert step_name(63) == "-64 to -63"
    assert steps[191] == pytest.approx(-4.0, abs=1e-12)
    for step in (31, 95, 159, 223):
        assert steps[step] == pytest.approx(2.0, abs=1e-12)
    assert np.count_nonzero(np.abs(steps) > 1e-12) == 6


def test_bit6_three_percent_low():
    # Bit 6 changes sides only with the sign, so its error shows at -0 to +0 alone. That step
    # is 2 * (w6 - w0 - ... - w5 - wA - wB) = -3.84 units, and the LSB is (127 - 1.92) / 127.
    weights = with_errors({6: -0.03 * 64})
    lsb = (127 - 1.92) / 127
    expected = 3.84 / lsb
    assert expected == pytest.approx(3.89894, abs=1e-5)
    assert worst_dnl(weights) == (pytest.approx(expected, rel=1e-12), 127)
    assert dnl_steps(weights)[0] == pytest.approx(1 / lsb - 1, rel=1e-12)


def test_half_unit_errors():
    # Half A changes sides at every step between positive codes and at -0 to +0, half B at
    # every step between negative codes and at -0 to +0. A half of 0.625 units moves the
    # level by 1.25 where it should move it by 1, so those steps are 0.25 LSB off. The halves
    # do not enter the LSB.
    steps = dnl_steps(with_errors({HALF_A: 0.125}))
    assert np.abs(steps[128:]) == pytest.approx(np.full(127, 0.25), abs=1e-12)
    assert steps[127] == pytest.approx(-0.25, abs=1e-12)
    assert steps[:127] == pytest.approx(np.zeros(127), abs=1e-12)
    assert worst_dnl(with_errors({HALF_A: 0.125})) == (pytest.approx(0.25, abs=1e-12), 127)

    steps = dnl_steps(with_errors({HALF_B: 0.125}))
    assert np.abs(steps[:127]) == pytest.approx(np.full(127, 0.25), abs=1e-12)
    assert steps[127] == pytest.approx(-0.25, abs=1e-12)
    assert steps[128:] == pytest.approx(np.zeros(127), abs=1e-12)
    assert worst_dnl(with_errors({HALF_B: 0.125}))[1] == 0


def test_scale_and_sign_do_not_matter():
    weights = with_errors({6: -1.92})
    for scale in (20e-6, -3.5):
        assert worst_dnl(weights * scale) \
            == (pytest.approx(worst_dnl(weights)[0], rel=1e-12), 127)


def test_worst_step_found_in_either_order():
    # Bit 5 high by e gives a step of 1 + 2e at +-63 to +-64 (steps 63 and 191), bit 6 high
    # by f a step of 2 (f - e) at -0 to +0 (step 127), and the LSB is (127 + e + f) / 127
    lsb = 127.875 / 127
    size, step = worst_dnl(with_errors({5: 0.375, 6: 0.5}))
    assert step == 63
    assert size == pytest.approx(1.75 / lsb - 1, rel=1e-12)
    assert abs(dnl_steps(with_errors({5: 0.375, 6: 0.5}))[127]) < size - 0.4

    lsb = 127.625 / 127
    size, step = worst_dnl(with_errors({5: 0.125, 6: 0.5}))
    assert step == 127
    assert size == pytest.approx(0.75 / lsb, rel=1e-12)
    assert abs(dnl_steps(with_errors({5: 0.125, 6: 0.5}))[63]) < size - 0.4


def test_negative_step_beats_smaller_positive():
    # Bit 4 high by a makes +-31 to +-32 a step of 1 + 2a, bit 5 high by b makes +-63 to +-64
    # one of 1 + 2 (b - a), and bit 6 high by a + b keeps -0 to +0 at zero
    lsb = 127.25 / 127
    weights = with_errors({4: 0.25, 5: -0.125, 6: 0.125})
    steps = dnl_steps(weights)
    assert steps[31] == pytest.approx(1.5 / lsb - 1, rel=1e-12)
    assert worst_dnl(weights) == (pytest.approx(abs(0.25 / lsb - 1), rel=1e-12), 63)

    # the other way round, the positive step is the larger
    lsb = 128.25 / 127
    weights = with_errors({4: 0.5, 5: 0.125, 6: 0.625})
    steps = dnl_steps(weights)
    assert steps[63] == pytest.approx(0.25 / lsb - 1, rel=1e-12)
    assert worst_dnl(weights) == (pytest.approx(2 / lsb - 1, rel=1e-12), 31)


def test_tie_goes_to_the_lowest_step():
    # bit 5 gives the same DNL at steps 63 and 191, and bit 6 keeps -0 to +0 at zero
    weights = with_errors({5: 0.5, 6: 0.5})
    steps = dnl_steps(weights)
    assert steps[63] == steps[191]
    assert worst_dnl(weights) == (steps[63], 63)


def test_pass_flag_at_bound():
    assert dnl_pass(0.5) == 1
    assert dnl_pass(0.5000001) == 0
    assert dnl_pass(0.0) == 1
    assert dnl_pass(0.3, limit=0.25) == 0


@pytest.mark.parametrize("weights, message", [
    (BINARY[:7], "9 group weights"),
    (BINARY + [128], "9 group weights"),
    ([BINARY], "9 group weights"),
    ([1, 2, 4, float("nan"), 16, 32, 64, 0.5, 0.5], "NaN"),
    ([1, 2, 4, 8, 16, 32, float("inf"), 0.5, 0.5], "NaN"),
    ([1, -1, 0, 0, 0, 0, 0, 0.5, 0.5], "LSB is zero"),
    ([0, 0, 0, 0, 0, 0, 0, 0.5, 0.5], "LSB is zero"),
])
def test_bad_weights_fail(weights, message):
    with pytest.raises(ValueError, match=message):
        worst_dnl(weights)


@pytest.mark.parametrize("weights", [["1"] * 9, ["x"] * 9, None, {"0": 1.0}])
def test_garbled_weights_fail(weights):
    with pytest.raises((ValueError, TypeError)):
        worst_dnl(weights)


@pytest.mark.parametrize("step", [-1, 255, 3.0, True])
def test_bad_step_names_fail(step):
    with pytest.raises((ValueError, TypeError)):
        step_name(step)


def test_nan_dnl_fails():
    with pytest.raises(ValueError):
        dnl_pass(float("nan"))
