import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.evm import best_phase, evm, prbs7, sample, static_offset, with_noise  # noqa: E402

A = 0.1
T = 100e-12


def nrz(symbols, amplitude, delay=0.0, edge=20e-12, points=40):
    """An NRZ waveform with linear edges centred on the symbol boundaries."""
    time = np.arange(len(symbols) * points) * T / points
    value = np.zeros_like(time)
    for index, symbol in enumerate(symbols):
        value[(time >= index * T + delay)] = amplitude * symbol
    kernel = max(1, int(edge / (T / points)))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


def test_prbs7_period_and_balance():
    symbols = prbs7(254)
    assert np.array_equal(symbols[:127], symbols[127:])
    assert np.sum(symbols[:127] > 0) == 64


def test_ideal_output_reads_zero():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    assert evm(time, value, symbols, 0.0, T, T / 2, A, 201, 290) < 1e-9


def test_frozen_half_preset_reads_fifty_percent():
    symbols = prbs7(300)
    time, value = nrz(symbols, A / 2)
    assert evm(time, value, symbols, 0.0, T, T / 2, A, 201, 290) == pytest.approx(0.5, abs=1e-6)


def test_factor_of_two_and_swapped_sign():
    symbols = prbs7(300)
    time, value = nrz(symbols, 2 * A)
    assert evm(time, value, symbols, 0.0, T, T / 2, A, 201, 290) == pytest.approx(1.0, abs=1e-6)
    time, value = nrz(symbols, -A)
    assert evm(time, value, symbols, 0.0, T, T / 2, A, 201, 290) == pytest.approx(2.0, abs=1e-6)


def test_known_noise():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    rng = np.random.default_rng(7)
    noisy = value + rng.normal(0, 0.01, value.size)
    assert evm(time, noisy, symbols, 0.0, T, T / 2, A, 1, 290) == pytest.approx(0.1, rel=0.1)


def test_sampling_on_the_edge_is_worse_than_mid_symbol():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    mid = evm(time, value, symbols, 0.0, T, T / 2, A, 201, 290)
    edge = evm(time, value, symbols, 0.0, T, 0.0, A, 201, 290)
    assert edge > mid + 0.2


def test_best_phase_finds_the_latency_and_the_eye():
    symbols = prbs7(300)
    time, value = nrz(symbols, A, delay=1.3 * T)
    phase, lag, found = best_phase(time, value, symbols, 0.0, T, A, 201, 290)
    assert lag == 1
    assert 0.35 * T < phase < T  # inside the flat part of the eye
    assert found < 1e-6


def test_best_phase_picks_the_lower_of_unequal_values_in_both_orders():
    symbols = prbs7(300)
    time, value = nrz(symbols, A, edge=60e-12)
    good, bad = 0.5 * T, 0.1 * T
    assert evm(time, value, symbols, 0.0, T, bad, A, 201, 290) > 0.2
    for phases in ((good, bad), (bad, good)):
        phase, lag, found = best_phase(time, value, symbols, 0.0, T, A, 201, 290, lags=(0,), phases=phases)
        assert phase == good
        assert found < 1e-6
    time, value = nrz(symbols, A, delay=T)
    for lags in ((0, 1), (1, 0)):
        phase, lag, found = best_phase(time, value, symbols, 0.0, T, A, 201, 290, lags=lags, phases=(good,))
        assert lag == 1


def test_noise_adds_in_quadrature():
    assert with_noise(0.03, 0.004, A) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        with_noise(0.03, -0.001, A)


def test_missing_or_garbled_input_fails():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    with pytest.raises(ValueError):
        evm(time, value[:-1], symbols, 0.0, T, T / 2, A, 201, 290)
    bad = value.copy()
    bad[100] = math.nan
    with pytest.raises(ValueError):
        evm(time, bad, symbols, 0.0, T, T / 2, A, 201, 290)
    with pytest.raises(ValueError):
        evm(time, value, symbols, 0.0, T, T / 2, A, 201, 400)
    with pytest.raises(ValueError):
        sample(time, value, [time[-1] + T])
    with pytest.raises(ValueError):
        evm(time, value, symbols, 0.0, T, T / 2, 0.0, 201, 290)


def test_static_offset_reads_a_known_shift_of_either_sign():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    for shift in (0.012, -0.005):
        found = static_offset(time, value + shift, symbols, 0.0, T, T / 2, A, 201, 290)
        assert found == pytest.approx(shift, abs=1e-9)


def test_static_offset_is_not_fooled_by_gain_or_sign():
    # A halved or inverted output over balanced data carries no mean error, only gain error
    symbols = prbs7(254)
    for amplitude in (A / 2, -A):
        time, value = nrz(symbols, amplitude)
        assert abs(static_offset(time, value, symbols, 0.0, T, T / 2, A, 1, 254)) < 0.02 * A


def test_static_offset_refuses_a_bad_range_or_waveform():
    symbols = prbs7(300)
    time, value = nrz(symbols, A)
    with pytest.raises(ValueError):
        static_offset(time, value, symbols, 0.0, T, T / 2, A, 201, 400)
    with pytest.raises(ValueError):
        static_offset(time, value, symbols, 0.0, T, T / 2, 0.0, 201, 290)
    broken = value.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        static_offset(time, broken, symbols, 0.0, T, T / 2, A, 201, 290)
