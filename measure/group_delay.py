"""Group delay from an AC transfer function or from a multi-tone transient."""

import math

import numpy as np


# TRANSFER FUNCTION TO GROUP DELAY
def group_delay(freq, response):
    """Return -dphi/domega at each frequency, from the unwrapped phase of a complex response.

    Inner points take the phase of their two neighbours (a centred difference) and the end points
    a second-order one-sided difference.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise ValueError("frequency and response must be 1-D and of equal length")
    if freq.size < 3:
        raise ValueError("need at least three frequency points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds a non-finite value")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    if np.any(response == 0):
        raise ValueError("response is zero at some frequency, phase undefined")

    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * math.pi * freq)


def band_stats(freq, delay, fmin, fmax):
    """Return the mean delay over [fmin, fmax] and the largest deviation from it, in magnitude."""
    freq = np.asarray(freq, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if freq.shape != delay.shape:
        raise ValueError("frequency and delay differ in length")
    band = (freq >= fmin * (1 - 1e-9)) & (freq <= fmax * (1 + 1e-9))
    if np.count_nonzero(band) < 3:
        raise ValueError("fewer than three points inside the band")
    if freq[band][0] > fmin * 1.05 or freq[band][-1] < fmax * 0.95:
        raise ValueError("the points do not reach both band edges")
    if not np.all(np.isfinite(delay[band])):
        raise ValueError("delay holds a non-finite value inside the band")

    # Mean over frequency by the trapezoid rule, so an uneven grid is not biased
    f = freq[band]
    d = delay[band]
    mean = np.trapezoid(d, f) / (f[-1] - f[0])
    deviation = d - mean
    worst = int(np.argmax(np.abs(deviation)))
    return float(mean), float(abs(deviation[worst]))


# MULTI-TONE TRANSIENT
def tone_grid(spacing, fmax):
    """Tone frequencies at every multiple of spacing up to fmax, with one more tone above fmax.

    The extra tone lets the centred difference reach fmax itself.
    """
    if not (spacing > 0 and fmax > spacing):
        raise ValueError("need 0 < spacing < fmax")
    count = int(round(fmax / spacing)) + 1
    return spacing * np.arange(1, count + 1)


def schroeder_phases(count):
    """Phases that keep the crest factor of a flat multi-tone low, so the cell stays linear."""
    k = np.arange(count)
    return -math.pi * k * (k + 1) / count


def tone_amplitudes(time, signal, freq, start, length, step):
    """Complex amplitude of each tone in signal over [start, start + length].

    The record is resampled onto a uniform grid of the given step by linear interpolation, and the
    tones are fitted to it by least squares together with an offset and a straight-line trend. The
    window must hold a whole number of periods of every tone, so each tone falls on one DFT bin. The
    trend term keeps a slow bias drift out of the lowest tones.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds a non-finite value")
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise and hold at least three points")
    if not (length > 0 and step > 0 and length / step >= 4):
        raise ValueError("window length and step must be positive, with several steps a window")
    if time[0] > start + 1e-6 * step or time[-1] < start + length - 1e-6 * step:
        raise ValueError("the record does not cover the window")
    periods = freq * length
    if freq.size == 0 or np.any(freq <= 0) or np.any(np.abs(periods - np.round(periods)) > 1e-6):
        raise ValueError("every tone must have a whole number of periods in the window")
    if np.any(freq >= 0.5 / step):
        raise ValueError("a tone lies at or above half the resampling rate")
    samples = int(round(length / step))
    if abs(samples * step - length) > 1e-6 * step:
        raise ValueError("the window is not a whole number of steps")

    # Duplicate time points (breakpoints) are dropped, keeping the later value
    keep = np.append(np.diff(time) > 0, True)
    grid = start + step * np.arange(samples)
    values = np.interp(grid, time[keep], signal[keep])

    # Least squares in the frequency domain. The tones take their own bins whole, so the trend is
    # fitted to the other bins and then taken out of the tone bins.
    spectrum = np.fft.rfft(values)
    trend = np.fft.rfft(np.arange(samples) / samples - 0.5)
    bins = np.round(periods).astype(int)
    others = np.ones(spectrum.size, dtype=bool)
    others[0] = False
    others[bins] = False
    slope = np.vdot(trend[others], spectrum[others]).real / np.vdot(trend[others], trend[others]).real
    return 2 * (spectrum[bins] - slope * trend[bins]) / samples


def multitone_delay(time, stimulus, response, freq, start, length, step):
    """Transfer from stimulus to response at the tones, and its group delay at each tone.

    Returns the tones, the complex transfer and the delay. The lowest and highest tones only serve
    their neighbours, so the delay is given at the inner tones alone.
    """
    into = tone_amplitudes(time, stimulus, freq, start, length, step)
    out = tone_amplitudes(time, response, freq, start, length, step)
    if np.any(np.abs(into) < 1e-3 * np.max(np.abs(into))):
        raise ValueError("a tone is missing from the stimulus")
    transfer = out / into
    delay = group_delay(freq, transfer)
    return freq[1:-1], transfer[1:-1], delay[1:-1]


# FILES
def _numeric_rows(path, width):
    """The rows of a whitespace-separated numeric file, each of exactly `width` numbers."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError as error:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}") from error
            if len(values) != width:
                raise ValueError(f"{path}: expected {width} columns, got {len(values)}")
            rows.append(values)
    return rows


def read_wrdata(path):
    """Read an ngspice wrdata file of one complex vector: frequency, real and imaginary columns."""
    rows = _numeric_rows(path, 3)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_transient(path, vectors):
    """Read an ngspice wrdata file of real transient vectors, written without a single scale.

    Each vector comes as a pair of columns (time, value); returns the time and one array a vector.
    """
    data = _numeric_rows(path, 2 * vectors)
    if len(data) < 3:
        raise ValueError(f"{path}: fewer than three rows")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time scale")
    return time, [data[:, 2 * index + 1] for index in range(vectors)]
