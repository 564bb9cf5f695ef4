import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters  # noqa: E402


def test_interpolation_on_a_log_axis_with_conjugates_below_zero():
    value = model_parameters.interpolated([1e6, 1e8], [1 + 1j, 3 - 1j])
    assert value(np.array([1e7]))[0] == pytest.approx(2 + 0j)
    assert value(np.array([-1e7]))[0] == pytest.approx(2 - 0j)
    assert value(np.array([-1e8]))[0] == pytest.approx(3 + 1j)
    assert value(np.array([1e3, 1e10])).tolist() == [1 + 1j, 3 - 1j]


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_parameters.read_impedance_and_transfer(tmp_path)


def test_bare_impedance_takes_the_units_off():
    frequency = np.array([1e6, 1e8])
    bare = np.array([1000 + 0j, 300 - 400j])
    step = np.array([2e-6 + 1e-7j, 5e-6 + 3e-5j])
    measured = 1 / (1 / bare + 64 * step)
    _, result = model_parameters.bare_impedance((frequency, step), (frequency, measured))
    assert np.allclose(result, bare, rtol=1e-12)
    _, none = model_parameters.bare_impedance((frequency, step), (frequency, measured), units=0)
    assert np.allclose(none, measured)


def test_bare_impedance_on_other_frequencies_fails():
    with pytest.raises(ValueError, match="differ"):
        model_parameters.bare_impedance((np.array([1e6]), np.array([1e-6])),
                                        (np.array([2e6]), np.array([1e3])))
