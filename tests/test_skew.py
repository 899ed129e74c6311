import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.skew import fit_delay, fit_error_timing  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
A = 0.1
SYMBOL = 100e-12
EDGE = 20e-12
LEAD = 200e-12
FINE = 0.05e-12
LEVELS = A * np.array([-1.3, -1.0, -0.7, -0.3, 0.3, 0.7, 1.0, 1.3])
SYMBOLS = np.random.default_rng(5).choice(LEVELS, 26)
STOP = LEAD + SYMBOLS.size * SYMBOL + 300e-12


# SYNTHETIC RECORDS
def nrz(time):
    """Multilevel NRZ with linear edges, at rest (zero) before LEAD and after the last symbol."""
    value = np.zeros_like(time)
    previous = 0.0
    for index, level in enumerate(list(SYMBOLS) + [0.0]):
        boundary = LEAD + index * SYMBOL
        value += (level - previous) * np.clip((time - boundary + EDGE / 2) / EDGE, 0, 1)
        previous = level
    return value


def pole(signal, tau):
    """Single pole by the trapezoid rule on the fine grid, a different discretisation from the fit's."""
    if tau == 0:
        return signal
    keep = (2 * tau - FINE) / (2 * tau + FINE)
    gain = FINE / (2 * tau + FINE)
    values = signal.tolist()
    state = values[0]
    out = [state]
    for previous, present in zip(values, values[1:]):
        state = keep * state + gain * (previous + present)
        out.append(state)
    return np.array(out)


def uneven_times():
    steps = np.random.default_rng(11).uniform(0.3e-12, 1.5e-12, int(STOP / 0.5e-12))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times[times < STOP - 1e-12]


FINE_TIME = np.arange(0, STOP, FINE)
TIME = uneven_times()
DATA = nrz(TIME)


def error_record(t1, t2, tau, a, b, c):
    linear = nrz(FINE_TIME - t1)
    cubic = nrz(FINE_TIME - t2) ** 3
    return np.interp(TIME, FINE_TIME, pole(a * linear - b * cubic, tau) + c)


def path_record(delay, tau, gain, offset):
    return np.interp(TIME, FINE_TIME, pole(gain * nrz(FINE_TIME - delay), tau) + offset)


# KNOWN ANSWERS
def test_error_timing_known_answer():
    fit = fit_error_timing(TIME, DATA, error_record(26e-12, 26e-12, 50e-12, 4.0, 400.0, 2e-3))
    assert fit.t1 == pytest.approx(26e-12, abs=0.3e-12)
    assert fit.t2 == pytest.approx(26e-12, abs=0.3e-12)
    assert fit.tau == pytest.approx(50e-12, abs=0.5e-12)
    assert fit.a == pytest.approx(4.0, rel=0.01)
    assert fit.b == pytest.approx(400.0, rel=0.01)
    assert fit.c == pytest.approx(2e-3, abs=1e-4)
    assert fit.residual < 0.01


@pytest.mark.parametrize("t1, t2", [(20e-12, 28e-12), (28e-12, 20e-12)])
def test_skew_sign_and_order(t1, t2):
    fit = fit_error_timing(TIME, DATA, error_record(t1, t2, 50e-12, 4.0, 400.0, 0.0))
    assert fit.t1 == pytest.approx(t1, abs=0.3e-12)
    assert fit.t2 == pytest.approx(t2, abs=0.3e-12)
    assert fit.t2 - fit.t1 == pytest.approx(t2 - t1, abs=0.4e-12)


@pytest.mark.parametrize("delay, tau", [(60e-12, 25e-12), (10e-12, 75e-12)])
def test_delay_and_pole_kept_apart(delay, tau):
    # Both have the same low-frequency group delay, so only the shape tells them apart.
    fit = fit_error_timing(TIME, DATA, error_record(delay, delay, tau, 4.0, 400.0, 0.0))
    assert fit.tau == pytest.approx(tau, abs=0.5e-12)
    assert fit.t1 + fit.tau == pytest.approx(85e-12, abs=0.5e-12)


def test_path_delay_known_answer():
    fit = fit_delay(TIME, DATA, path_record(16e-12, 100e-12, -1.25, 0.3))
    assert fit.td == pytest.approx(16e-12, abs=0.3e-12)
    assert fit.tau == pytest.approx(100e-12, abs=1e-12)
    assert fit.g == pytest.approx(-1.25, rel=0.01)
    assert fit.c == pytest.approx(0.3, abs=1e-4)
    assert fit.group_delay == pytest.approx(116e-12, abs=1e-12)
    assert fit.residual < 0.01


def test_skip_handles_a_record_that_starts_moving():
    late = TIME >= 0.6e-9
    time, data = TIME[late], DATA[late]
    response = path_record(16e-12, 100e-12, 1.0, 0.0)[late]
    fit = fit_delay(time, data, response, skip=0.6e-9)
    assert fit.td == pytest.approx(16e-12, abs=0.3e-12)
    assert fit.tau == pytest.approx(100e-12, abs=1e-12)
    with pytest.raises(ValueError):
        fit_delay(time, data, response, skip=-1e-12)
    with pytest.raises(ValueError):
        fit_delay(time, data, response, skip=2e-9)


def test_path_gain_scales_with_input():
    response = path_record(30e-12, 20e-12, 0.8, 0.0)
    single = fit_delay(TIME, DATA, response)
    double = fit_delay(TIME, 2 * DATA, response)
    assert double.g == pytest.approx(single.g / 2, rel=1e-6)
    assert double.td == pytest.approx(single.td, abs=1e-15)


# FAILURES
def test_bad_records_fail():
    response = path_record(16e-12, 50e-12, 1.0, 0.0)
    with pytest.raises(ValueError):
        fit_delay(TIME[:-1], DATA, response)
    with pytest.raises(ValueError):
        fit_delay(TIME, None, response)
    with pytest.raises(ValueError):
        fit_delay(TIME, ["garbled"] * TIME.size, response)
    with pytest.raises(ValueError):
        fit_delay(TIME, np.where(TIME > 1e-9, np.nan, DATA), response)
    with pytest.raises(ValueError):
        fit_delay(TIME[:40], DATA[:40], response[:40])
    short = TIME < 0.8e-9
    with pytest.raises(ValueError):
        fit_delay(TIME[short], DATA[short], response[short])
    reordered = TIME.copy()
    reordered[[100, 101]] = reordered[[101, 100]]
    with pytest.raises(ValueError):
        fit_delay(reordered, DATA, response)


def test_poor_fits_fail():
    noise = np.random.default_rng(3).normal(0, 0.05, TIME.size)
    with pytest.raises(ValueError):
        fit_delay(TIME, DATA, noise)
    with pytest.raises(ValueError):
        fit_error_timing(TIME, DATA, noise)

    # A second 25 ps pole leaves a few percent that one pole cannot follow
    response = np.interp(TIME, FINE_TIME, pole(pole(nrz(FINE_TIME - 20e-12), 50e-12), 25e-12))
    assert 0.02 < fit_delay(TIME, DATA, response).residual < 0.15
    with pytest.raises(ValueError, match="residual"):
        fit_delay(TIME, DATA, response, max_residual=0.02)
    with pytest.raises(ValueError):
        fit_delay(TIME, DATA, path_record(260e-12, 20e-12, 1.0, 0.0))
    with pytest.raises(ValueError):
        fit_error_timing(TIME, DATA, error_record(26e-12, 26e-12, 50e-12, 4.0, 0.0, 0.0))


# POST SCRIPT
def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "errgen_post.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_reads_differential_waveforms(tmp_path):
    error = error_record(20e-12, 28e-12, 50e-12, 4.0, 400.0, 0.0)
    table = np.column_stack([TIME, 2 * DATA, error])
    np.savetxt(tmp_path / "errgen_tran", table, header="time yd ed", comments=" ")
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5 \n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["skew_ps"]) == pytest.approx(8.0, abs=0.4)
    assert float(figures["linear_delay_ps"]) == pytest.approx(70.0, abs=0.6)
    assert float(figures["cubic_delay_ps"]) == pytest.approx(78.0, abs=0.6)
    assert float(figures["cpu_s"]) == pytest.approx(12.5)


def test_post_fails_without_waveforms(tmp_path):
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5 \n")
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "errgen_tran").write_text(" time yd ed\n0 0 0\n1e-12 nan 0\n2e-12 0 0\n")
    assert run_post(tmp_path).returncode != 0
