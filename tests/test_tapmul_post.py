import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from tapmul_post import at_unit_gain, lowest_stage_vcb, lowest_vcb, path_delay, worst_within  # noqa: E402

WEIGHTS = [-0.3, -0.225, -0.15, -0.075, 0, 0.075, 0.15, 0.225, 0.3]
FREQ = np.linspace(0.4e9, 3.1e9, 51)


# COLLECTOR-TO-BASE
def test_quad_pairs_every_collector_with_every_base():
    collectors = [[2.25, 2.20], [2.24, 2.26]]
    bases = [[2.30, 2.29], [2.28, 2.33], [2.30, 2.29], [2.28, 2.33]]
    assert lowest_vcb(collectors, bases) == pytest.approx(2.20 - 2.33)
    assert lowest_vcb(collectors[::-1], bases[::-1]) == pytest.approx(2.20 - 2.33)


def test_stage_pairs_each_collector_with_its_own_base():
    collectors = [[2.20, 2.25], [2.30, 2.15]]
    bases = [[2.25, 2.20], [2.20, 2.35]]
    assert lowest_stage_vcb(collectors, bases) == pytest.approx(-0.20)
    assert lowest_stage_vcb(collectors[::-1], bases[::-1]) == pytest.approx(-0.20)
    with pytest.raises(ValueError):
        lowest_stage_vcb(collectors, bases[:1])


# WEIGHT RANGE
@pytest.mark.parametrize("mirror", [False, True])
def test_worst_within_interpolates_the_range_edge(mirror):
    gains = np.array([-1.8, -0.9, 0.0, 0.9, 1.8])
    values = np.array([-0.5, -0.2, 0.0, -0.1, -0.4])
    if mirror:
        gains, values = -gains[::-1], values[::-1]
    # -1.6 lies 2/9 of the way from -1.8 (-0.5) to -0.9 (-0.2)
    assert worst_within(gains, values, 1.6) == pytest.approx(-0.5 + 0.3 * 2 / 9)
    assert worst_within(gains, values, 0.9) == pytest.approx(-0.2)


def test_worst_within_fails_outside_the_range():
    with pytest.raises(ValueError):
        worst_within([2.0, 3.0], [-0.1, -0.2], 1.6)
    with pytest.raises(ValueError):
        worst_within([0.5], [-0.1], 1.6)


def test_unit_gain_interpolation():
    assert at_unit_gain([0.0, 0.5, 1.5], [0.0, 0.1, 0.3]) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        at_unit_gain([1.5, 0.5, 0.0], [0.0, 0.1, 0.3])  # falling gain never rises through 1
    with pytest.raises(ValueError):
        at_unit_gain([0.0, 0.5, 0.9], [0.0, 0.1, 0.3])


# GROUP DELAY
def test_path_delay_known_answers():
    assert path_delay(FREQ, np.exp(-2j * math.pi * FREQ * 30e-12)) == pytest.approx(30e-12, abs=1e-15)
    assert path_delay(FREQ, -np.exp(-2j * math.pi * FREQ * 30e-12)) == pytest.approx(30e-12, abs=1e-15)
    assert path_delay(FREQ, np.exp(+2j * math.pi * FREQ * 30e-12)) == pytest.approx(-30e-12, abs=1e-15)
    tau = 10e-12
    band = (FREQ >= 0.5e9) & (FREQ <= 3e9)
    exact = tau / (1 + (2 * math.pi * FREQ[band] * tau) ** 2)
    expected = np.trapezoid(exact, FREQ[band]) / (FREQ[band][-1] - FREQ[band][0])
    assert path_delay(FREQ, 1 / (1 + 2j * math.pi * FREQ * tau)) == pytest.approx(expected, rel=2e-3)


# WHOLE POST SCRIPT ON SYNTHETIC SWEEPS
def write_run(folder, gain_per_volt=8.0, skip=None, garble=None, span=0.3):
    """Sweeps with h = gain_per_volt * weight, delay 20 ps + 10 ps * h, known levels and currents."""
    names = ["xd", "x0d", "od", "yd", "op", "on", "b0p", "b0n", "b1p", "b1n", "mp", "mn", "yp", "yn",
             "iadd", "itap0", "itap1"]
    vx = np.arange(-span, span + 1e-9, 0.01)
    for weight in WEIGHTS:
        h = gain_per_volt * weight
        tag = f"{weight:g}"
        pin = vx.copy()
        out = h * pin
        common = out / 4
        o_p, o_n = 2.25 + common / 2, 2.25 - common / 2
        b_p, b_n = 2.30 + pin / 10, 2.30 - pin / 10
        m_p, m_n = 2.22 - out / 3.2, 2.22 + out / 3.2
        y_p, y_n = 2.30 + out / 2, 2.30 - out / 2
        columns = [vx, pin, pin, common, out, o_p, o_n, b_p, b_n, b_p, b_n, m_p, m_n, y_p, y_n,
                   np.full(vx.size, 6.0e-3), np.full(vx.size, 3.9e-3), np.full(vx.size, 3.95e-3)]
        rows = [" v-sweep " + " ".join(names)]
        rows += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        if garble == weight:
            rows[5] = rows[5].replace("e", "x", 1)
        if skip != ("dc", weight):
            (folder / f"tapmul_dw_{tag}").write_text("\n".join(rows) + "\n")
        response = (h if h else 1e-3) * np.exp(-2j * math.pi * FREQ * (20e-12 + 10e-12 * h))
        if skip != ("ac", weight):
            (folder / f"tapmul_ac_{tag}").write_text(
                "".join(f"{f:.9e} {r.real:.9e} {r.imag:.9e}\n" for f, r in zip(FREQ, response)))
    (folder / "run.log").write_text("Total elapsed time (seconds) = 3.5\n")


def post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tapmul_post.py")], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_post_script_known_answers(tmp_path):
    write_run(tmp_path)
    code, figures = post(tmp_path)
    assert code == 0
    assert figures["h_max"] == pytest.approx(2.4)
    assert figures["w_unit_mv"] == pytest.approx(125.0)
    assert figures["path_delay_ps"] == pytest.approx(30.0, abs=1e-3)
    assert figures["adder_ma"] == pytest.approx(6.0)
    assert figures["tapmul_ma"] == pytest.approx(3.95)
    # quad: o falls by h * 0.26 / 8, the bases rise by 0.026, at the edge h = 1.6
    assert figures["vcb_min_v"] == pytest.approx(2.25 - 1.6 * 0.26 / 8 - 2.30 - 0.026, abs=1e-4)
    # adder stages at h = 1, between the sweeps at h = 0.6 (first stage worse) and h = 1.2 (second stage worse)
    first = 2.22 - 2.25 - 0.6 * 0.26 * (1 / 3.2 + 1 / 8)
    second = 2.30 - 2.22 - 1.2 * 0.26 * (1 / 2 + 1 / 3.2)
    assert figures["adder_vcb_min_v"] == pytest.approx(first + (second - first) * 2 / 3, abs=1e-4)


@pytest.mark.parametrize("fault", [("dc", 0.075), ("ac", 0.15)])
def test_post_script_fails_on_a_missing_file(tmp_path, fault):
    write_run(tmp_path, skip=fault)
    assert post(tmp_path)[0] != 0


def test_post_script_fails_on_a_garbled_or_short_sweep(tmp_path):
    write_run(tmp_path, garble=0.15)
    assert post(tmp_path)[0] != 0
    short = tmp_path / "short"
    short.mkdir()
    write_run(short, span=0.2)  # the pins never reach 1.3 A
    assert post(short)[0] != 0


def test_post_script_fails_without_unit_gain(tmp_path):
    write_run(tmp_path, gain_per_volt=3.0)  # h stays under 1 at every weight
    assert post(tmp_path)[0] != 0
