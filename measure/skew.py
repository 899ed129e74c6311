"""Delays and a common pole fitted to transient waveforms, for paths that AC at rest cannot time."""

from collections import namedtuple

import numpy as np

STEP = 0.25e-12          # uniform grid of the fit, seconds
MAX_DELAY = 200e-12      # each fitted delay stays within this, either sign
MAX_TAU = 300e-12        # longest pole time constant the fit accepts
# An error core whose two parts line up still leaves about 10% against the cubic model, from its
# static shape out to 1.3 A and the second pole of its output, so the bound sits above that.
MAX_RESIDUAL = 0.15      # rms residual as a share of the output's rms
MIN_SAMPLES = 64
MAX_ITERATIONS = 100

ErrorTiming = namedtuple("ErrorTiming", "t1 t2 tau a b c residual")
PathDelay = namedtuple("PathDelay", "td tau g c residual group_delay")


# PUBLIC FITS
def fit_error_timing(t, y, e, max_residual=MAX_RESIDUAL, skip=0.0):
    """Fit e(t) ~ P[a y(t - t1) - b y(t - t2)^3] + c, P a single pole of time constant tau.

    t is in seconds (rising, possibly uneven), y is x_eq single-ended and e the error, both in
    volts. y is held at its first value before the record, so a record should begin at rest, or
    else skip (seconds) leaves its start out of the fit while the pole settles. Returns
    ErrorTiming with t1, t2 and tau in seconds, a in V/V, b in 1/V^2, c in volts, and residual, the
    fit's rms residual as a share of e's rms. t2 - t1 is positive when the cubic part is late.
    Raises ValueError on a bad record, on a fit that does not converge or ends at the edge of its
    range, and on a residual above max_residual.
    """
    time, (data, error) = _check_record(t, y, e)
    scale = float(np.sqrt(np.mean(data**2)))
    if scale == 0:
        raise ValueError("y is zero throughout")
    unit = data / scale
    delays, tau, coefficients, residual = _fit(time, [unit, unit**3], error, max_residual, skip)
    linear, cubic, offset = coefficients
    return ErrorTiming(t1=delays[0], t2=delays[1], tau=tau, a=linear / scale, b=-cubic / scale**3,
                       c=offset, residual=residual)


def fit_delay(t, x, r, max_residual=MAX_RESIDUAL, skip=0.0):
    """Fit r(t) ~ P[g x(t - td)] + c, P a single pole of time constant tau.

    t is in seconds (rising, possibly uneven), x and r in volts, and skip as in fit_error_timing.
    Returns PathDelay with td, tau and group_delay (td + tau, the delay at low frequency) in
    seconds, g in V/V, c in volts and residual as a share of r's rms. Raises ValueError as
    fit_error_timing does.
    """
    time, (source, response) = _check_record(t, x, r)
    scale = float(np.sqrt(np.mean(source**2)))
    if scale == 0:
        raise ValueError("x is zero throughout")
    delays, tau, coefficients, residual = _fit(time, [source / scale], response, max_residual, skip)
    return PathDelay(td=delays[0], tau=tau, g=coefficients[0] / scale, c=coefficients[1],
                     residual=residual, group_delay=delays[0] + tau)


# RECORD CHECKS
def _check_record(t, *signals):
    time = _vector(t, "t")
    columns = [_vector(signal, "signal") for signal in signals]
    if any(column.size != time.size for column in columns):
        raise ValueError("time and signals differ in length")
    if time.size < MIN_SAMPLES:
        raise ValueError(f"{time.size} samples, fewer than {MIN_SAMPLES}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise strictly")
    if time[-1] - time[0] < 5 * MAX_DELAY:
        raise ValueError(f"record of {1e12 * (time[-1] - time[0]):.0f} ps is shorter than five times the delay range")
    return time, columns


def _vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


# FIT
def _fit(time, inputs, output, max_residual, skip):
    """Delays (one an input), common pole and linear coefficients (one an input, then the offset)."""
    if not 0 <= skip <= time[-1] - time[0] - 5 * MAX_DELAY:
        raise ValueError(f"skip of {1e12 * skip:.0f} ps leaves less than five times the delay range")
    grid = np.arange(time[0], time[-1], STEP)
    inputs = [np.interp(grid, time, signal) for signal in inputs]
    target = np.interp(grid, time, output)

    # An advance needs samples past the record's end, so the last MAX_DELAY is left out.
    window = (grid >= grid[0] + skip) & (grid <= grid[-1] - MAX_DELAY)
    fitted = target[window]
    norm = float(np.sqrt(np.mean((fitted - fitted.mean()) ** 2)))
    if norm == 0:
        raise ValueError("the output does not move")
    model = _Model(inputs, window)
    delays, tau = _refine(model, fitted, *_coarse(model, target))

    columns = model.columns(delays, tau)
    coefficients, residual = _solve(columns, fitted)
    share = float(np.sqrt(np.mean(residual**2))) / norm
    if share > max_residual:
        raise ValueError(f"fit leaves {100 * share:.1f}% rms residual, above {100 * max_residual:.1f}%")
    for column, coefficient in zip(columns, coefficients):
        if abs(coefficient) * np.sqrt(np.mean(column**2)) < 0.01 * norm:
            raise ValueError("a fitted part carries under 1% of the output, so its delay is undefined")
    return [float(delay) for delay in delays], float(tau), [float(value) for value in coefficients], share


def _coarse(model, target):
    """Best common delay and pole on a 2 ps grid, as the start of the refinement.

    target covers the whole grid, not only the window.
    """
    stride = 8
    window = model.window[::stride]
    sparse = target[::stride][window]
    reach = int(MAX_DELAY / (stride * STEP))
    shifts = range(-reach, reach + 1)
    best = (np.inf, 0.0, 0.0)
    for tau in (0, 3e-12, 10e-12, 25e-12, 50e-12, 100e-12, 200e-12):
        # Every shift at once, solved by the normal equations of each shift
        basis = [np.array([_slide(signal[::stride], shift)[window] for shift in shifts])
                 for signal in model.filtered(tau)]
        basis.append(np.ones_like(basis[0]))
        count = len(basis)
        gram = np.empty((len(shifts), count, count))
        for row in range(count):
            for column in range(row, count):
                gram[:, row, column] = gram[:, column, row] = np.einsum("ij,ij->i", basis[row], basis[column])
        right = np.stack([np.einsum("ij,j->i", column, sparse) for column in basis], axis=1)
        try:
            coefficients = np.linalg.solve(gram, right[..., None])[..., 0]
        except np.linalg.LinAlgError:
            continue
        cost = _dot(sparse, sparse) - np.einsum("ij,ij->i", coefficients, right)
        index = int(np.argmin(cost))
        if cost[index] < best[0]:
            best = (float(cost[index]), shifts[index] * stride * STEP, tau)
    if not np.isfinite(best[0]):
        raise ValueError("no delay in range explains the output")
    return [best[1]] * len(model.inputs), best[2]


def _refine(model, target, delays, tau):
    """Levenberg-Marquardt on the delays and the pole, with the linear coefficients projected out."""
    theta = np.array(list(delays) + [tau]) / STEP
    columns = model.columns(delays, tau)
    coefficients, residual = _solve(columns, target)
    cost = _dot(residual, residual)
    damping = 1e-3
    for _ in range(MAX_ITERATIONS):
        jacobian = model.jacobian(theta[:-1] * STEP, theta[-1] * STEP, coefficients, columns)
        gradient = np.array([_dot(column, residual) for column in jacobian])
        normal = _gram(jacobian)
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = theta + step
            trial[-1] = max(trial[-1], 0.0)
            trial_columns = model.columns(trial[:-1] * STEP, trial[-1] * STEP)
            trial_coefficients, trial_residual = _solve(trial_columns, target)
            trial_cost = _dot(trial_residual, trial_residual)
            if trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e8:
                return _bounded(theta)
        moved = np.max(np.abs(trial - theta))
        improvement = (cost - trial_cost) / max(cost, 1e-300)
        theta, columns, coefficients, residual, cost = (trial, trial_columns, trial_coefficients,
                                                        trial_residual, trial_cost)
        damping = max(damping / 10, 1e-9)
        if moved < 1e-3 or improvement < 1e-12:
            return _bounded(theta)
    raise ValueError(f"fit did not converge in {MAX_ITERATIONS} iterations")


def _bounded(theta):
    delays = theta[:-1] * STEP
    tau = theta[-1] * STEP
    if np.any(np.abs(delays) > MAX_DELAY) or tau > MAX_TAU:
        raise ValueError("fit ends at the edge of its delay or pole range")
    return list(delays), tau


def _solve(columns, target):
    """Least squares on the columns and a constant, with the residual."""
    basis = list(columns) + [np.ones_like(target)]
    coefficients = _normal_solve(basis, [_dot(column, target) for column in basis])
    return coefficients, target - sum(value * column for value, column in zip(coefficients, basis))


def _normal_solve(basis, right):
    gram = _gram(basis)
    size = np.sqrt(np.diag(gram))
    if np.any(size == 0):
        raise ValueError("fit columns are degenerate; the record has too little variety")
    scaled = gram / np.outer(size, size)
    if np.linalg.cond(scaled) > 1e10:
        raise ValueError("fit columns are degenerate; the record has too little variety")
    return np.linalg.solve(scaled, np.asarray(right) / size) / size


# Sums of products instead of BLAS calls, because a threaded BLAS spends milliseconds starting up
# on every dot product of this size.
def _dot(first, second):
    return float(np.sum(first * second))


def _gram(columns):
    count = len(columns)
    gram = np.empty((count, count))
    for row in range(count):
        for column in range(row, count):
            gram[row, column] = gram[column, row] = _dot(columns[row], columns[column])
    return gram


class _Model:
    """Inputs through the common pole, shifted, on the uniform grid; the pole is cached by tau."""

    def __init__(self, inputs, window):
        self.inputs = inputs
        self.window = window
        self.cache = {}

    def filtered(self, tau):
        key = round(float(tau) / STEP, 9)
        if key not in self.cache:
            if len(self.cache) > 16:
                self.cache.clear()
            self.cache[key] = [_pole(signal, tau) for signal in self.inputs]
        return self.cache[key]

    def columns(self, delays, tau):
        return [_shift(signal, delay)[self.window] for signal, delay in zip(self.filtered(tau), delays)]

    def jacobian(self, delays, tau, coefficients, columns):
        """Derivative of the model against each delay and the pole, in grid steps, less its part
        along the linear columns."""
        derivatives = []
        for signal, delay, coefficient in zip(self.filtered(tau), delays, coefficients):
            slope = np.gradient(signal)
            derivatives.append(-coefficient * _shift(slope, delay)[self.window])
        delta = max(0.25 * STEP, 0.01 * tau)
        upper = self.columns(delays, tau + delta)
        if tau > delta:
            lower = self.columns(delays, tau - delta)
            span = 2 * delta
        else:
            lower = columns
            span = delta
        change = sum(coefficient * (high - low) for coefficient, high, low in zip(coefficients, upper, lower))
        derivatives.append(change * STEP / span)

        # Project out the linear coefficients, which are solved afresh at every step
        basis = list(columns) + [np.ones(columns[0].size)]
        projected = []
        for derivative in derivatives:
            weights = _normal_solve(basis, [_dot(column, derivative) for column in basis])
            projected.append(derivative - sum(value * column for value, column in zip(weights, basis)))
        return projected


def _pole(signal, tau):
    """Single pole with the input linear between grid points, at rest at the first value before it."""
    if tau <= 0:
        return signal.copy()
    decay = np.exp(-STEP / tau)
    first = 1 - tau / STEP * (1 - decay)
    second = 1 - decay - first
    length = int(np.ceil(25 * tau / STEP)) + 2
    kernel = np.empty(length)
    kernel[0] = first
    kernel[1:] = (second + decay * first) * decay ** np.arange(length - 1)
    padded = np.concatenate([np.full(length - 1, signal[0]), signal])
    size = 1 << int(np.ceil(np.log2(padded.size + length - 1)))
    product = np.fft.irfft(np.fft.rfft(padded, size) * np.fft.rfft(kernel, size), size)
    return product[length - 1:length - 1 + signal.size]


def _shift(signal, delay):
    """signal(t - delay) on the same grid, by linear interpolation, holding both end values."""
    index = np.arange(signal.size) - delay / STEP
    return np.interp(index, np.arange(signal.size), signal)


def _slide(signal, shift):
    """signal delayed by a whole number of samples, holding the end values."""
    if shift > 0:
        return np.concatenate([np.full(shift, signal[0]), signal[:-shift]])
    if shift < 0:
        return np.concatenate([signal[-shift:], np.full(-shift, signal[-1])])
    return signal
