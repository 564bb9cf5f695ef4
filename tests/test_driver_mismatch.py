import math

import numpy as np
import pytest

from model import driver_mismatch


def test_stage_sigma_follows_pelgrom():
    # 1 um by 0.13 um nmos: 3.9 mV um / sqrt(0.13 um2) = 10.82 mV; 2 um pmos: 4.31 mV
    expected = 100e-12 * 1.3 / 0.55 * math.hypot(10.817e-3, 4.3146e-3) / math.sqrt(2)
    assert driver_mismatch.stage_sigma(1e-6, 2e-6) == pytest.approx(expected, rel=1e-3)
    assert driver_mismatch.stage_sigma(4e-6, 8e-6) == pytest.approx(expected / 2, rel=1e-3)


def test_wider_chains_mismatch_less():
    sigmas = [driver_mismatch.handover_sigma(bit) for bit in range(7)]
    assert all(later < earlier for earlier, later in zip(sigmas, sigmas[1:]))
    assert 1e-12 < sigmas[6] < sigmas[0] < 3e-12


def test_draws_repeat_by_seed_and_scale_by_bit():
    first, again, other = (driver_mismatch.draw(seed) for seed in (7, 7, 8))
    assert first.shape == (7, 2, 2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    many = np.array([driver_mismatch.draw(seed) for seed in range(400)])
    spread = many.std(axis=(0, 2, 3))
    for bit in (0, 6):
        assert spread[bit] == pytest.approx(driver_mismatch.handover_sigma(bit), rel=0.1)
