"""Static transfer figures: straight-line deviation and zero crossings."""

import numpy as np


def read_columns(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames as float columns.

    The scale comes first, then one column a vector, so a file of two vectors has three columns.
    """
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not {columns}, or too few rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    return [data[:, index] for index in range(columns)]


def line_fit(x, y):
    """Least-squares straight line through (x, y); returns slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("need at least three points of equal count")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def line_deviation(x, y, reference):
    """Largest distance of y from its fitted line, as a share of reference (a full-scale output)."""
    if not reference > 0:
        raise ValueError("reference must be positive")
    slope, intercept = line_fit(x, y)
    residual = np.asarray(y, dtype=float) - (slope * np.asarray(x, dtype=float) + intercept)
    return float(np.max(np.abs(residual)) / reference)


def rising_zero(x, y, after=0.0):
    """First x above `after` where y falls through zero from positive (the target modulus of an error curve)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3 or np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly, with y of equal length")
    for index in range(x.size - 1):
        if x[index] >= after and y[index] > 0 >= y[index + 1]:
            fraction = y[index] / (y[index] - y[index + 1])
            return float(x[index] + fraction * (x[index + 1] - x[index]))
    raise ValueError("y never falls through zero after the given x")
