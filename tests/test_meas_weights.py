import numpy as np
import pytest

from meas.weights import dnl_pass, dnl_steps, worst_dnl

BINARY = [1, 2, 4, 8, 16, 32, 64]


def with_errors(errors, scale=1.0):
    """Binary weights plus errors in unit currents, bit index to error."""
    weights = np.array(BINARY, dtype=float)
    for bit, error in errors.items():
        weights[bit] += error
    return scale * weights


def test_exact_binary_weights():
    assert np.all(dnl_steps(BINARY) == 0)
    assert worst_dnl(BINARY) == (0.0, 0)


def test_bit6_three_percent_low():
    # LSB = (127 - 1.92) / 127; step 63 to 64 is 62.08 - 63 = -0.92 units.
    weights = with_errors({6: -0.03 * 64})
    lsb = (127 - 1.92) / 127
    expected = abs(-0.92 / lsb - 1)
    assert expected == pytest.approx(1.93412, abs=1e-5)
    assert worst_dnl(weights) == (pytest.approx(expected, rel=1e-12), 63)
    assert dnl_steps(weights)[0] == pytest.approx(1 / lsb - 1, rel=1e-12)


def test_scale_and_sign_do_not_matter():
    weights = with_errors({6: -1.92})
    for scale in (20e-6, -3.5):
        assert worst_dnl(weights * scale) \
            == (pytest.approx(worst_dnl(weights)[0], rel=1e-12), 63)


def test_worst_step_found_in_either_order():
    # Bit 5 and bit 6 errors sum to 1.6 units in both cases, so the LSB is
    # 128.6 / 127 in both. Steps are 1 + e5 at 31 (and 95), 1 + e6 - e5 at 63.
    lsb = 128.6 / 127
    expected = 1.8 / lsb - 1
    assert worst_dnl(with_errors({5: 0.4, 6: 1.2})) \
        == (pytest.approx(expected, rel=1e-12), 63)
    assert worst_dnl(with_errors({5: 0.8, 6: 0.8})) \
        == (pytest.approx(expected, rel=1e-12), 31)


def test_negative_step_beats_smaller_positive():
    # Step 31 is 1.5 units (DNL near +0.5), step 63 is 0.2 (near -0.8).
    lsb = 127.2 / 127
    size, code = worst_dnl(with_errors({5: 0.5, 6: -0.3}))
    assert code == 63
    assert size == pytest.approx(abs(0.2 / lsb - 1), rel=1e-12)
    # Swapped: step 31 is 0.2 units and step 63 is 1.5.
    size, code = worst_dnl(with_errors({5: -0.8, 6: -0.3}))
    assert code == 31
    assert size == pytest.approx(abs(0.2 / (125.9 / 127) - 1), rel=1e-12)


def test_pass_flag_at_bound():
    assert dnl_pass(0.5) == 1
    assert dnl_pass(0.5000001) == 0
    assert dnl_pass(0.0) == 1
    assert dnl_pass(0.3, limit=0.25) == 0


@pytest.mark.parametrize("weights, message", [
    (BINARY[:6], "7 bit weights"),
    (BINARY + [128], "7 bit weights"),
    ([1, 2, 4, float("nan"), 16, 32, 64], "NaN"),
    ([1, -1, 0, 0, 0, 0, 0], "sum to zero"),
])
def test_bad_weights_fail(weights, message):
    with pytest.raises(ValueError, match=message):
        worst_dnl(weights)


def test_nan_dnl_fails():
    with pytest.raises(ValueError):
        dnl_pass(float("nan"))
