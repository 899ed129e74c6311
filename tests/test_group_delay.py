import math

import numpy as np
import pytest

from measure.group_delay import (band_stats, group_delay, multitone_delay, read_transient, read_wrdata, schroeder_phases,
                                 tone_amplitudes, tone_grid)

FREQ = np.linspace(0.05e9, 5.1e9, 102)


# KNOWN ANSWERS
def test_pure_delay_reads_exactly():
    response = np.exp(-2j * math.pi * FREQ * 50e-12)
    delay = group_delay(FREQ, response)
    mean, ripple = band_stats(FREQ, delay, 0.1e9, 5e9)
    assert mean == pytest.approx(50e-12, abs=1e-15)
    assert ripple == pytest.approx(0, abs=1e-15)


def test_pure_delay_wraps_many_times():
    response = 0.3 * np.exp(-2j * math.pi * FREQ * 400e-12)
    assert group_delay(FREQ, response) == pytest.approx(np.full(FREQ.size, 400e-12), abs=1e-15)


def test_single_pole_follows_its_curve():
    tau = 20e-12
    omega = 2 * math.pi * FREQ
    response = 1 / (1 + 1j * omega * tau)
    expected = tau / (1 + (omega * tau) ** 2)
    assert group_delay(FREQ, response)[1:-1] == pytest.approx(expected[1:-1], rel=2e-3)

    mean, ripple = band_stats(FREQ, group_delay(FREQ, response), 0.1e9, 5e9)
    band = (FREQ >= 0.1e9) & (FREQ <= 5e9)
    exact_mean = np.trapezoid(expected[band], FREQ[band]) / (FREQ[band][-1] - FREQ[band][0])
    assert mean == pytest.approx(exact_mean, rel=2e-3)
    assert ripple == pytest.approx(exact_mean - expected[band][-1], rel=1e-2)


def test_sign_and_scale():
    lead = np.exp(+2j * math.pi * FREQ * 50e-12)
    assert np.all(group_delay(FREQ, lead) < -49e-12)
    inverted = -np.exp(-2j * math.pi * FREQ * 25e-12)
    assert group_delay(FREQ, inverted) == pytest.approx(np.full(FREQ.size, 25e-12), abs=1e-15)


# WORST DEVIATION
@pytest.mark.parametrize("first, second", [(3e-12, -5e-12), (-5e-12, 3e-12), (5e-12, -3e-12), (-3e-12, 5e-12)])
def test_worst_deviation_either_order(first, second):
    freq = np.linspace(0.1e9, 5e9, 99)
    delay = np.full(freq.size, 50e-12)
    delay[20] += first
    delay[70] += second
    mean, ripple = band_stats(freq, delay, 0.1e9, 5e9)
    expected_mean = np.trapezoid(delay, freq) / (freq[-1] - freq[0])
    assert mean == pytest.approx(expected_mean)
    assert ripple == pytest.approx(max(abs(first + 50e-12 - mean), abs(second + 50e-12 - mean)))
    assert ripple > 4.9e-12


def test_band_excludes_points_outside():
    delay = np.full(FREQ.size, 50e-12)
    delay[0] = 90e-12
    delay[-1] = 10e-12
    mean, ripple = band_stats(FREQ, delay, 0.1e9, 5e9)
    assert mean == pytest.approx(50e-12)
    assert ripple == pytest.approx(0, abs=1e-18)


# BAD INPUT
def test_mismatched_lengths_raise():
    with pytest.raises(ValueError):
        group_delay(FREQ, np.ones(FREQ.size - 1))


def test_non_finite_raises():
    response = np.exp(-2j * math.pi * FREQ * 50e-12)
    response[10] = np.nan
    with pytest.raises(ValueError):
        group_delay(FREQ, response)


def test_band_not_covered_raises():
    freq = np.linspace(0.1e9, 2e9, 40)
    with pytest.raises(ValueError):
        band_stats(freq, np.full(freq.size, 50e-12), 0.1e9, 5e9)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "absent.txt")


def test_empty_and_garbled_files_raise(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError):
        read_wrdata(empty)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e8  0.5  -0.1\n 2.0e8  nan?  0.2\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled)

    short = tmp_path / "short.txt"
    short.write_text(" 1.0e8  0.5\n")
    with pytest.raises(ValueError):
        read_wrdata(short)


def test_wrdata_round_trip(tmp_path):
    response = np.exp(-2j * math.pi * FREQ * 50e-12)
    path = tmp_path / "h.txt"
    path.write_text("".join(f" {f:.12e} {h.real:.12e} {h.imag:.12e}\n" for f, h in zip(FREQ, response)))
    freq, read = read_wrdata(path)
    assert freq == pytest.approx(FREQ)
    assert read == pytest.approx(response)


# MULTI-TONE TRANSIENT

SPACING = 50e6
WINDOW = 20e-9
STEP = 2e-12
TONES = tone_grid(SPACING, 5e9)
PHASES = schroeder_phases(TONES.size)


def multitone(time, transfer=lambda f: np.ones_like(f, dtype=complex), amplitude=1e-3):
    """Sum of the tones, each scaled and shifted by transfer at its frequency."""
    gain = transfer(TONES)
    angle = 2 * math.pi * np.outer(time, TONES) + PHASES + np.angle(gain)
    return (amplitude * np.abs(gain) * np.cos(angle)).sum(axis=1)


def uneven_time(start, stop):
    """Simulator-like time points: uneven steps under 2 ps, with a repeated breakpoint."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.4e-12, 1.0e-12, int((stop - start) / 0.7e-12) + 200)
    time = start + np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= stop]
    return np.sort(np.concatenate([time, [stop, time[len(time) // 2]]]))


def test_tone_grid_reaches_past_the_band():
    assert TONES[0] == pytest.approx(50e6)
    assert TONES[-1] == pytest.approx(5.05e9)
    assert TONES.size == 101


def test_tone_amplitude_and_phase():
    time = uneven_time(0, WINDOW)
    signal = 0.2 + 1e6 * time + multitone(time)
    amplitudes = tone_amplitudes(time, signal, TONES, 0, WINDOW, 0.25e-12)
    assert np.abs(amplitudes) == pytest.approx(np.full(TONES.size, 1e-3), rel=2e-3)
    assert np.angle(amplitudes * np.exp(-1j * PHASES)) == pytest.approx(np.zeros(TONES.size), abs=2e-3)


def test_multitone_pure_delay():
    time = uneven_time(10e-9, 30e-9)
    delay = 50e-12
    stimulus = multitone(time)
    response = multitone(time, lambda f: 0.8 * np.exp(-2j * math.pi * f * delay))
    freq, _, measured = multitone_delay(time, stimulus, response, TONES, 10e-9, WINDOW, STEP)
    assert freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(5e9)
    assert measured == pytest.approx(np.full(freq.size, delay), abs=0.05e-12)
    mean, ripple = band_stats(freq, measured, 0.1e9, 5e9)
    assert mean == pytest.approx(delay, abs=0.05e-12)
    assert ripple < 0.05e-12


def test_multitone_single_pole_and_doublet():
    time = uneven_time(10e-9, 30e-9)
    tau = 30e-12
    stimulus = multitone(time)
    response = multitone(time, lambda f: 1 / (1 + 2j * math.pi * f * tau))
    freq, _, measured = multitone_delay(time, stimulus, response, TONES, 10e-9, WINDOW, STEP)
    omega = 2 * math.pi * freq
    assert measured == pytest.approx(tau / (1 + (omega * tau) ** 2), rel=5e-3)

    # A thermal-like doublet, 2% above 30 MHz: the delay at 0.1 GHz falls under the rest
    slow = 5e-9
    doublet = lambda f: (1 + 0.02 + 2j * math.pi * f * slow) / (1 + 2j * math.pi * f * slow)
    response = multitone(time, doublet)
    _, _, measured = multitone_delay(time, stimulus, response, TONES, 10e-9, WINDOW, STEP)
    exact = -np.gradient(np.unwrap(np.angle(doublet(TONES))), 2 * math.pi * TONES)[1:-1]
    assert measured == pytest.approx(exact, abs=0.05e-12)
    assert measured[0] < -4e-12


def test_multitone_catches_scale_and_sign():
    time = uneven_time(10e-9, 30e-9)
    stimulus = multitone(time)
    late = multitone(time, lambda f: np.exp(-2j * math.pi * f * 25e-12))
    _, _, forward = multitone_delay(time, stimulus, late, TONES, 10e-9, WINDOW, STEP)
    _, _, backward = multitone_delay(time, late, stimulus, TONES, 10e-9, WINDOW, STEP)
    inverted = multitone(time, lambda f: -np.exp(-2j * math.pi * f * 25e-12))
    _, _, flipped = multitone_delay(time, stimulus, inverted, TONES, 10e-9, WINDOW, STEP)
    assert forward == pytest.approx(np.full(forward.size, 25e-12), abs=0.05e-12)
    assert backward == pytest.approx(np.full(forward.size, -25e-12), abs=0.05e-12)
    assert flipped == pytest.approx(forward, abs=0.05e-12)


def test_multitone_bad_windows_raise():
    time = uneven_time(10e-9, 30e-9)
    stimulus = multitone(time)
    with pytest.raises(ValueError):
        multitone_delay(time, stimulus, stimulus, TONES, 10e-9, 15e-9, STEP)   # not whole periods
    with pytest.raises(ValueError):
        multitone_delay(time, stimulus, stimulus, TONES, 12e-9, WINDOW, STEP)  # past the record
    with pytest.raises(ValueError):
        multitone_delay(time, stimulus, stimulus, TONES, 10e-9, WINDOW, 0.2e-9)  # tones above Nyquist
    quiet = multitone(time, lambda f: np.where(f > 2e9, 0, 1).astype(complex))
    with pytest.raises(ValueError):
        multitone_delay(time, quiet, stimulus, TONES, 10e-9, WINDOW, STEP)     # tones missing
    broken = stimulus.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        multitone_delay(time, broken, stimulus, TONES, 10e-9, WINDOW, STEP)


def test_read_transient(tmp_path):
    path = tmp_path / "tran.txt"
    time = np.linspace(0, 1e-9, 11)
    path.write_text("".join(f" {t:.8e} {t * 2:.8e} {t:.8e} {-t:.8e}\n" for t in time))
    read_time, (first, second) = read_transient(path, 2)
    assert read_time == pytest.approx(time)
    assert first == pytest.approx(2 * time) and second == pytest.approx(-time)

    with pytest.raises(OSError):
        read_transient(tmp_path / "absent.txt", 2)
    with pytest.raises(ValueError):
        read_transient(path, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 1 0 2\n 1e-12 x 1e-12 2\n 2e-12 1 2e-12 2\n")
    with pytest.raises(ValueError):
        read_transient(garbled, 2)
    skewed = tmp_path / "skewed.txt"
    skewed.write_text(" 0 1 0 2\n 1e-12 1 2e-12 2\n 2e-12 1 3e-12 2\n")
    with pytest.raises(ValueError):
        read_transient(skewed, 2)
