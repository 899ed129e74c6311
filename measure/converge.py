"""Symbol errors of a long record and the symbol from which its windowed EVM stays low."""

import numpy as np

from measure.evm import sample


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


def converge_symbol(errors, window, level):
    """First symbol (counted from 1) from which the rms of the last window symbols stays below
    level to the end of the record. A record that never settles there gives its length plus one."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be one finite row")
    if not 1 <= window <= errors.size:
        raise ValueError(f"a window of {window} does not fit {errors.size} symbols")
    if not level > 0:
        raise ValueError("level must be positive")
    squares = np.concatenate([[0.0], np.cumsum(errors**2)])
    rms = np.sqrt((squares[window:] - squares[:-window]) / window)
    above = np.nonzero(rms >= level)[0]
    if above.size == 0:
        return window
    return int(above[-1]) + window + 1
