import math

import pytest

from meas.noise import EQUAL_DWELL, dsb_noise_figure_db

TOTAL = [4e-17, 3e-17, 2.5e-17, 3e-17, 4e-17, 3e-17, 2.5e-17, 3e-17]


def test_all_noise_from_source_is_zero_db():
    assert dsb_noise_figure_db(TOTAL, TOTAL) == pytest.approx(0, abs=1e-12)


def test_half_from_source_is_three_db():
    source = [value / 2 for value in TOTAL]
    assert dsb_noise_figure_db(TOTAL, source) \
        == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert dsb_noise_figure_db(TOTAL, source) == pytest.approx(3.0103, abs=1e-4)


def test_ratio_of_weighted_sums():
    # Sums of 1/8 each: total 1.5, source 0.75, so 3.01 dB, whereas the
    # mean of the per-code ratios would give 10 log10(12.5 / 8 * 2) = 4.97 dB.
    total = [8, 1, 1, 1, 1, 1, 1, 1]
    source = [0.5, 0.75, 0.75, 0.75, 0.75, 0.75, 0.75, 0.75]
    assert dsb_noise_figure_db(total, source) == pytest.approx(
        10 * math.log10(15 / 5.75), abs=1e-12)


def test_dwell_weights_the_codes():
    total = [4, 1, 1, 1, 1, 1, 1, 1]
    source = [1, 1, 1, 1, 1, 1, 1, 1]
    dwell = [0.5] + [0.5 / 7] * 7
    assert dsb_noise_figure_db(total, source, dwell) \
        == pytest.approx(10 * math.log10(2.5), abs=1e-12)
    assert dsb_noise_figure_db(total[::-1], source, dwell) \
        == pytest.approx(10 * math.log10(1 + 1.5 / 7), abs=1e-12)


def test_dwell_sum_tolerance():
    dwell = [0.125] * 7 + [0.125 + 5e-10]
    assert dsb_noise_figure_db(TOTAL, TOTAL, dwell) == pytest.approx(0, abs=1e-12)


def test_zero_source_at_one_code_is_allowed():
    source = [value / 2 for value in TOTAL]
    source[0] = 0
    expected = 10 * math.log10(sum(TOTAL) / sum(source))
    assert dsb_noise_figure_db(TOTAL, source) == pytest.approx(expected)


@pytest.mark.parametrize("total, source, dwell, message", [
    (TOTAL, [0] * 8, EQUAL_DWELL, "no noise from the source"),
    (TOTAL, [-1e-18] + TOTAL[1:], EQUAL_DWELL, "negative source"),
    (TOTAL, [5e-17] + TOTAL[1:], EQUAL_DWELL, "exceeds the total"),
    (TOTAL, TOTAL, [0.125] * 7 + [0.12], "sum to 1"),
    (TOTAL, TOTAL, [0.125] * 7 + [0.125 + 2e-9], "sum to 1"),
    (TOTAL, TOTAL, [0.5, -0.125] + [0.125] * 6, "non-negative"),
    (TOTAL, TOTAL[:7], EQUAL_DWELL, "one length"),
    ([float("nan")] + TOTAL[1:], TOTAL, EQUAL_DWELL, "NaN"),
])
def test_bad_inputs_fail(total, source, dwell, message):
    with pytest.raises(ValueError, match=message):
        dsb_noise_figure_db(total, source, dwell)
