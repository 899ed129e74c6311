"""Data-aided EVM of an NRZ lane output, normalised to the specification's amplitude."""

import math

import numpy as np


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as symbols of +1 and -1."""
    if not 0 < state < 128:
        raise ValueError("a PRBS7 state is 7 bits and not zero")
    symbols = np.empty(count)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        symbols[index] = 1.0 if bit else -1.0
    return symbols


def sample(time, value, at):
    """Linear interpolation of a waveform at the given instants, which must lie inside it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = np.asarray(at, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return np.interp(at, time, value)


def evm(time, output, symbols, start, period, phase, amplitude, first, last, lag=0):
    """RMS error of symbols first..last (counted from 1) against amplitude times the sent symbol.

    Symbol k is sampled at start + (k - 1) * period + phase and compared with symbol k - lag, so
    lag counts whole symbols of latency. The result is a fraction of amplitude.
    """
    errors = symbol_errors(time, output, symbols, start, period, phase, amplitude, first, last, lag)
    return float(math.sqrt(np.mean(errors**2)))


def symbol_errors(time, output, symbols, start, period, phase, amplitude, first, last, lag=0):
    """Error of each symbol first..last as a fraction of amplitude, sampled as evm() samples."""
    if not amplitude > 0 or not period > 0:
        raise ValueError("amplitude and period must be positive")
    if not 1 <= first <= last or last - lag > len(symbols) or first - lag < 1:
        raise ValueError("the symbol range does not fit the data")
    numbers = np.arange(first, last + 1)
    received = sample(time, output, start + (numbers - 1) * period + phase)
    sent = np.asarray(symbols, dtype=float)[numbers - lag - 1]
    return received / amplitude - sent


def static_offset(time, output, symbols, start, period, phase, amplitude, first, last, lag=0):
    """Mean error of symbols first..last against amplitude times the sent symbol, in volts.

    This is the part of the EVM that a DC offset of the output carries.
    """
    errors = symbol_errors(time, output, symbols, start, period, phase, amplitude, first, last, lag)
    return float(amplitude * np.mean(errors))


def best_phase(time, output, symbols, start, period, amplitude, first, last, steps=50, lags=(0, 1, 2), phases=None):
    """The sampling phase and lag with the lowest EVM over symbols first..last: (phase, lag, evm).

    Phases are steps evenly spaced over one period unless given.
    """
    if phases is None:
        if steps < 2:
            raise ValueError("need at least two phase steps")
        phases = [period * step / steps for step in range(steps)]
    best = None
    for lag in lags:
        for phase in phases:
            value = evm(time, output, symbols, start, period, phase, amplitude, first, last, lag)
            if best is None or value < best[2]:
                best = (phase, lag, value)
    if best is None:
        raise ValueError("no lag to try")
    return best


def with_noise(evm_value, noise_rms, amplitude):
    """EVM with an rms noise voltage added in quadrature."""
    if evm_value < 0 or noise_rms < 0 or not amplitude > 0:
        raise ValueError("EVM and noise must not be negative, amplitude must be positive")
    return math.hypot(evm_value, noise_rms / amplitude)
