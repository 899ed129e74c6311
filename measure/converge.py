"""Symbol errors of a long record and the symbol from which its windowed EVM stays low."""

import numpy as np

# symbol_errors lives with evm(), which it serves too; the model's convergence reads it from here
from measure.evm import symbol_errors  # noqa: F401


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
