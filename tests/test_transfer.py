import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.transfer import line_deviation, line_fit, read_columns, rising_zero  # noqa: E402


def test_straight_line_has_no_deviation():
    x = np.linspace(-0.26, 0.26, 27)
    assert line_fit(x, 2 * x + 0.01) == pytest.approx((2.0, 0.01))
    assert line_deviation(x, 2 * x + 0.01, 0.52) == pytest.approx(0.0, abs=1e-12)


def test_tanh_deviation_known_answer():
    x = np.linspace(-0.5, 0.5, 101)
    y = np.tanh(x)
    slope, _ = line_fit(x, y)
    deviation = line_deviation(x, y, slope * 0.5)
    assert deviation == pytest.approx(0.0296, abs=0.001)
    assert line_deviation(x, y, 2 * slope * 0.5) == pytest.approx(deviation / 2)


def test_cubic_error_crosses_at_the_modulus():
    x = np.linspace(-0.2, 0.2, 401)
    error = x * (0.1**2 - x**2)
    assert rising_zero(x, error, after=0.01) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(ValueError):
        rising_zero(x, -error, after=0.01)  # wrong sign never falls through zero after the peak


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        line_fit([0, 1], [0, 1])
    with pytest.raises(ValueError):
        line_deviation([0, 1, 2], [0, 1, 2], 0)
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep xd yd\n0 0 0\n1 1 nan\n2 2 2\n")
    with pytest.raises(ValueError):
        read_columns(path, 3)
    path.write_text(" v-sweep xd yd\n0 0 0\n1 1 1\n2 2 2\n")
    with pytest.raises(ValueError):
        read_columns(path, 5)
    assert [list(column) for column in read_columns(path, 3)][2] == [0, 1, 2]
    with pytest.raises(ValueError):
        read_columns(tmp_path / "absent.txt", 3)
