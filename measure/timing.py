"""Delay between two waveforms from the peak of their correlation."""

import numpy as np


def lag(later, earlier, step, longest, weakest=0.3):
    """How far `later` trails `earlier`, both sampled on one uniform grid of `step` seconds.

    Shifts from 0 to `longest` are tried; the peak is refined between grid points by a parabola.
    A peak at either end of the range, or a correlation under `weakest`, is an error.
    """
    later = np.asarray(later, dtype=float)
    earlier = np.asarray(earlier, dtype=float)
    if later.shape != earlier.shape or later.ndim != 1:
        raise ValueError("the waveforms must be 1-D and of equal length")
    if not (np.all(np.isfinite(later)) and np.all(np.isfinite(earlier))):
        raise ValueError("a waveform holds a non-finite value")
    count = int(round(longest / step))
    if count < 2 or count >= later.size // 2:
        raise ValueError("the range of shifts does not fit the waveforms")

    scores = np.array([np.corrcoef(later[shift:], earlier[:earlier.size - shift])[0, 1] for shift in range(count + 1)])
    best = int(np.argmax(scores))
    if best in (0, count) or scores[best] < weakest:
        raise ValueError("no clear correlation peak inside the range")
    left, middle, right = scores[best - 1:best + 2]
    offset = 0.5 * (left - right) / (left - 2 * middle + right)
    return float((best + offset) * step)
