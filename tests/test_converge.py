import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.converge import converge_symbol, symbol_errors  # noqa: E402
from measure.evm import evm, prbs7  # noqa: E402

A = 0.1
T = 100e-12


def steps(symbols, amplitudes, points=20):
    """Ideal NRZ whose symbol k has amplitude amplitudes[k]."""
    time = np.arange(len(symbols) * points) * T / points
    index = np.minimum((time / T).astype(int), len(symbols) - 1)
    return time, np.asarray(amplitudes)[index] * np.asarray(symbols)[index]


def test_errors_of_a_half_amplitude_record():
    symbols = prbs7(200)
    time, value = steps(symbols, np.full(200, A / 2))
    errors = symbol_errors(time, value, symbols, 0.0, T, T / 2, A, 1, 190)
    assert np.allclose(errors, -0.5 * symbols[:190])


def test_errors_agree_with_evm_and_keep_their_sign():
    symbols = prbs7(200)
    time, value = steps(symbols, np.full(200, 1.2 * A))
    errors = symbol_errors(time, value, symbols, 0.0, T, T / 2, A, 11, 150)
    assert np.allclose(errors, 0.2 * symbols[10:150])
    assert np.sqrt(np.mean(errors**2)) == pytest.approx(evm(time, value, symbols, 0.0, T, T / 2, A, 11, 150))


def test_errors_follow_the_lag():
    symbols = prbs7(200)
    time, value = steps(np.concatenate([[0.0], symbols[:-1]]), np.full(200, A))
    assert np.max(np.abs(symbol_errors(time, value, symbols, 0.0, T, T / 2, A, 2, 190, lag=1))) < 1e-12
    assert np.max(np.abs(symbol_errors(time, value, symbols, 0.0, T, T / 2, A, 2, 190))) > 1


def test_garbled_record_fails():
    symbols = prbs7(50)
    time, value = steps(symbols, np.full(50, A))
    value[10] = np.nan
    with pytest.raises(ValueError):
        symbol_errors(time, value, symbols, 0.0, T, T / 2, A, 1, 40)
    with pytest.raises(ValueError):
        symbol_errors(time, value[:-5], symbols, 0.0, T, T / 2, A, 1, 40)


def test_settling_record_converges_where_the_window_clears():
    errors = np.concatenate([np.full(500, 0.5), np.full(1500, 0.05)])
    # The window ending at symbol k holds (600 - k) symbols at 0.5 while k < 600
    found = converge_symbol(errors, 100, 0.2)
    share = 0.2**2 - 0.05**2
    late = int(np.floor(100 * share / (0.5**2 - 0.05**2)))
    assert found == 600 - late
    assert converge_symbol(errors, 100, 0.6) == 100


def test_a_late_burst_moves_the_answer():
    errors = np.full(2000, 0.05)
    errors[1200:1210] = 5.0
    assert converge_symbol(errors, 100, 0.2) == 1310
    errors[1200:1210] = 0.05
    errors[300:310] = 5.0
    assert converge_symbol(errors, 100, 0.2) == 410


def test_never_settled_record_reads_past_its_end():
    assert converge_symbol(np.full(300, 0.5), 100, 0.2) == 301
    errors = np.full(300, 0.05)
    errors[-1] = 3.0
    assert converge_symbol(errors, 100, 0.2) == 301


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        converge_symbol(np.full(50, 0.1), 100, 0.2)
    with pytest.raises(ValueError):
        converge_symbol([0.1, np.inf, 0.1], 2, 0.2)
    with pytest.raises(ValueError):
        converge_symbol(np.full(50, 0.1), 10, 0)
