import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.evm import prbs7  # noqa: E402
from measure.timing import lag  # noqa: E402

STEP = 1e-12


def nrz(delay, count=200, period=100e-12):
    time = np.arange(int(count * period / STEP)) * STEP
    symbols = prbs7(count)
    index = np.clip(((time - delay) // period).astype(int), 0, count - 1)
    wave = symbols[index]
    kernel = np.ones(20) / 20  # 20 ps edges
    return np.convolve(wave, kernel, mode="same")


def test_known_delay_and_sub_step_refinement():
    assert lag(nrz(57e-12), nrz(0.0), STEP, 150e-12) == pytest.approx(57e-12, abs=1e-12)
    assert lag(nrz(57.5e-12), nrz(0.0), STEP, 150e-12) == pytest.approx(57.5e-12, abs=0.6e-12)


def test_order_and_sign():
    early, late = nrz(10e-12), nrz(80e-12)
    assert lag(late, early, STEP, 150e-12) == pytest.approx(70e-12, abs=1e-12)
    with pytest.raises(ValueError):
        lag(early, late, STEP, 150e-12)  # the later one given first has no peak in range
    assert lag(-late, -early, STEP, 150e-12) == pytest.approx(70e-12, abs=1e-12)
    with pytest.raises(ValueError):
        lag(-late, early, STEP, 150e-12)  # an inverted copy is no match


def test_scaled_copy_keeps_its_delay():
    assert lag(0.5 * nrz(40e-12), 2 * nrz(0.0), STEP, 150e-12) == pytest.approx(40e-12, abs=1e-12)


def test_garbled_input_fails():
    wave = nrz(0.0)
    bad = wave.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        lag(bad, wave, STEP, 150e-12)
    with pytest.raises(ValueError):
        lag(wave[:-1], wave, STEP, 150e-12)
    with pytest.raises(ValueError):
        lag(wave, wave, STEP, 1.0)
