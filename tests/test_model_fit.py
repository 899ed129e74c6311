import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import lane_model  # noqa: E402
from measure.evm import prbs7  # noqa: E402


def test_poles_keep_the_group_delay():
    chain = fit.poles(30e-12, 12e-12)
    assert len(chain) == fit.DELAY_POLES + 1
    assert sum(chain) == pytest.approx(42e-12)
    assert chain[-1] == pytest.approx(12e-12)


def test_negative_delay_folds_into_the_pole():
    assert fit.poles(-5e-12, 20e-12) == pytest.approx([0, 0, 0, 15e-12])
    with pytest.raises(fit.FitError):
        fit.poles(-25e-12, 20e-12)
    with pytest.raises(fit.FitError):
        fit.poles(np.nan, 20e-12)


def test_shared_poles_move_an_early_path_into_every_chain():
    (first, second), tau = fit.shared_poles([-4e-12, 20e-12], 30e-12)
    assert sum(first) + tau == pytest.approx(26e-12)
    assert sum(second) + tau == pytest.approx(50e-12)
    with pytest.raises(fit.FitError):
        fit.shared_poles([-40e-12, 0.0], 30e-12)


def test_weight_polynomial_recovers_a_cubic_and_its_scale():
    weight = np.linspace(-0.45, 0.45, 9)
    table = np.stack([weight, 2.0 * (0.05 + 8 * weight - 15 * weight**3)], axis=1)
    coefficients = fit.weight_polynomial(table, 2.0)
    assert coefficients == pytest.approx([0.05, 8, 0, -15], abs=1e-9)
    flipped = fit.weight_polynomial(table[::-1] * [1, -1], 2.0)
    assert flipped[1] == pytest.approx(-8)


def test_weight_polynomial_refuses_a_step():
    weight = np.linspace(-0.45, 0.45, 9)
    table = np.stack([weight, np.where(weight > 0, 1.0, -1.0)], axis=1)
    with pytest.raises(fit.FitError):
        fit.weight_polynomial(table, 1.0)


def test_limit_fit_finds_the_compression():
    x = np.linspace(-0.15, 0.15, 61)
    limit, share = fit.limit_fit(x, 0.9 * 0.2 * np.tanh(x / 0.2), 0.9)
    assert limit == pytest.approx(0.2, rel=0.02)
    assert share < 1e-3
    doubled, _ = fit.limit_fit(x, 0.9 * 0.4 * np.tanh(x / 0.4), 0.9)
    assert doubled == pytest.approx(0.4, rel=0.02)


def test_product_fit_recovers_gain_sign_and_offset():
    error = np.concatenate([np.linspace(-0.15, 0.15, 11), np.full(11, 0.15)])
    quad = np.concatenate([np.full(11, 0.016), np.linspace(-0.016, 0.016, 11)])
    gradient = 22 * 0.3 * np.tanh(error / 0.3) * quad + 1e-4
    found = fit.product_fit(error, quad, gradient)
    slope = found["gain"] * found["quad_limit"] * np.tanh(0.016 / found["quad_limit"]) / 0.016
    assert slope == pytest.approx(22, rel=0.02)
    assert found["error_limit"] == pytest.approx(0.3, rel=0.05)
    assert found["offset"] == pytest.approx(1e-4, abs=2e-5)
    assert fit.product_fit(error, quad, -gradient)["gain"] < 0


def test_product_fit_refuses_an_unrelated_gradient():
    error = np.linspace(-0.15, 0.15, 22)
    quad = np.full(22, 0.016)
    with pytest.raises(fit.FitError):
        fit.product_fit(error, quad, np.random.default_rng(3).normal(size=22))


def test_weight_h_uses_the_tap_scale():
    params = {"tap0": [0.0, 8.0, 0.0, -15.0], "tap1": [0.0, 8.0, 0.0, -15.0], "tap_scale": [1.2, 0.6]}
    assert lane_model.weight_h(params, 0, 0.1) == pytest.approx(1.2 * (0.8 - 0.015))
    assert lane_model.weight_h(params, 1, -0.1) == pytest.approx(-0.6 * (0.8 - 0.015))


def test_correction_gain_reads_single_ended_x_eq():
    correction = np.linspace(-0.04, 0.04, 5)
    k, share = fit.correction_gain(correction, 2 * (0.003 - 0.3 * correction))
    assert k == pytest.approx(0.3)
    assert share < 1e-9
    with pytest.raises(fit.FitError):
        fit.correction_gain(correction, 2 * 0.3 * correction)


def test_correction_gain_refuses_a_garbled_sweep():
    correction = np.linspace(-0.04, 0.04, 5)
    with pytest.raises(fit.FitError):
        fit.correction_gain(correction, np.array([0.02, 0.01, np.nan, -0.01, -0.02]))
    with pytest.raises(fit.FitError):
        fit.correction_gain(correction[:2], np.array([0.02, -0.02]))
    with pytest.raises(fit.FitError):
        fit.correction_gain(correction, np.array([0.02, 0.02, 0.02, -0.02, -0.02]))


def integrator_loop(ugf, dc_gain=141.0, second=50e6):
    frequency = np.logspace(2, 8, 121)
    pole = ugf / np.sqrt(dc_gain**2 - 1)
    return frequency, dc_gain / (1 + 1j * frequency / pole) / (1 + 1j * frequency / second)


def test_loop_crossing_finds_an_integrator():
    frequency, loop = integrator_loop(0.27e6)
    ugf, margin, low_gain = fit.loop_crossing(frequency, loop)
    assert ugf == pytest.approx(0.27e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.27e6 / 50e6)), abs=0.5)
    assert low_gain == pytest.approx(20 * np.log10(141), abs=0.05)


def test_loop_crossing_refuses_positive_feedback_and_no_loop():
    frequency, loop = integrator_loop(0.27e6)
    with pytest.raises(fit.FitError):
        fit.loop_crossing(frequency, -loop)
    with pytest.raises(fit.FitError):
        fit.loop_crossing(frequency, loop / 1e3)
    with pytest.raises(fit.FitError):
        fit.loop_crossing(frequency[::-1], loop)
    garbled = loop.copy()
    garbled[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.loop_crossing(frequency, garbled)


def test_offset_fit_gives_the_unity_gain_as_rate_times_k():
    correction = np.linspace(-0.04, 0.04, 5)
    frequency, loop = integrator_loop(0.27e6)
    found = fit.offset_fit({"correction": correction, "differential": -2 * 0.3 * correction},
                           {"f": frequency, "loop": loop})
    assert found["k"] == pytest.approx(0.3)
    assert found["rate"] * found["k"] == pytest.approx(2 * np.pi * 0.27e6, rel=0.01)


def error_record(t1, t2, tau, gain, a=3.9, b=396.0, seconds=2.6e-9, level=0.095):
    """e from a y with an echo, through the cubic with its own delays and a one-pole recursion.
    At the default level x_eq settles near the core's amplitude, sqrt(a / b)."""
    step = 0.25e-12
    time = np.arange(0, seconds, step)
    data = prbs7(int(seconds / 100e-12) + 2)
    symbols = np.floor(time / 100e-12).astype(int)
    smooth = np.convolve(np.where(data[symbols] > 0, 1.0, -1.0), np.ones(80) / 80, mode="same")
    echo = np.interp(time - 50e-12, time, smooth)
    y = level / 1.3 * (smooth + 0.3 * echo)
    drive = a * np.interp(time - t1, time, y) - b * np.interp(time - t2, time, y) ** 3
    e = np.empty_like(drive)
    state = drive[0]
    alpha = np.exp(-step / tau)
    for index, value in enumerate(drive):
        state = alpha * state + (1 - alpha) * value
        e[index] = gain * state + 1e-3
    return time, y, e


def test_error_timing_recovers_both_delays_and_the_gain():
    time, y, e = error_record(20e-12, 35e-12, 60e-12, 0.9)
    found = fit.error_timing(time, y, e, 3.9, 396.0, 0.3)
    assert found["t1"] == pytest.approx(20e-12, abs=1e-12)
    assert found["t2"] == pytest.approx(35e-12, abs=1e-12)
    assert found["tau"] == pytest.approx(60e-12, abs=2e-12)
    assert found["gain"] == pytest.approx(0.9, rel=0.02)
    assert found["c"] == pytest.approx(1e-3, abs=2e-4)
    assert found["residual"] < 0.02
    swapped = fit.error_timing(time, y, error_record(35e-12, 20e-12, 60e-12, 0.9)[2], 3.9, 396.0, 0.3)
    assert swapped["t2"] - swapped["t1"] == pytest.approx(-15e-12, abs=1e-12)


def test_error_timing_finds_the_skew_among_delays_and_poles_that_trade():
    time, y, e = error_record(70e-12, 73e-12, 140e-12, 1.1)
    found = fit.error_timing(time, y, e, 3.9, 396.0, 0.3)
    assert found["t2"] - found["t1"] == pytest.approx(3e-12, abs=1e-12)
    assert found["t1"] + found["tau"] == pytest.approx(210e-12, abs=5e-12)


def test_error_timing_keeps_a_doubled_gain_and_refuses_a_flipped_sign():
    time, y, e = error_record(20e-12, 25e-12, 80e-12, 2.0)
    assert fit.error_timing(time, y, e, 3.9, 396.0, 0.3)["gain"] == pytest.approx(2.0, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y, -e, 3.9, 396.0, 0.3)


def test_error_timing_refuses_a_garbled_record():
    time, y, e = error_record(20e-12, 35e-12, 60e-12, 0.9)
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y, np.random.default_rng(5).normal(size=time.size), 3.9, 396.0, 0.3)
    broken = e.copy()
    broken[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y, broken, 3.9, 396.0, 0.3)
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y[:-1], e, 3.9, 396.0, 0.3)
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y, error_record(20e-12, 170e-12, 60e-12, 0.9)[2], 3.9, 396.0, 0.3)
    with pytest.raises(fit.FitError):
        fit.error_timing(time, y, error_record(20e-12, 20e-12, 260e-12, 0.9)[2], 3.9, 396.0, 0.3)


def test_channel_starts_at_rest():
    lines = lane_model.channel_lines(prbs7(20), (1.0, 0.3, 0.1))
    levels = [float(line.split()[2]) for line in lines if line.startswith("+ ") and len(line.split()) == 3]
    assert levels[0] == 0
    assert max(abs(level) for level in levels) > 0.1
