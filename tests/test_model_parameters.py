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
