import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
import lane_model  # noqa: E402


def step_response(folder, card, nodes):
    """A 1 ps step of 10 mV at 100 ps into one model block; returns time and the listed nodes."""
    deck = folder / "block.sp"
    deck.write_text("\n".join([
        "* model block", "vin a 0 pwl(0 0 100p 0 101p 10m)", *card,
        ".control", f"pre_osdi {lane_model.OSDI}", "tran 0.5p 600p 0 0.5p", "set wr_singlescale",
        f"wrdata out {' '.join(f'v({node})' for node in nodes)}", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = np.loadtxt(folder / "out")
    return data[:, 0], data[:, 1:]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    lane_model.compile_model(path)
    return path


def test_cell_gain_and_group_delay(folder):
    time, values = step_response(folder, ["n1 a b m", ".model m aegeq_cell gain=0.5 tau1=10p tau2=10p tau3=10p"],
                                 ["b"])
    out = values[:, 0]
    assert out[-1] == pytest.approx(5e-3, rel=1e-3)
    # The area above a step response is its group delay at low frequency
    settled = time > 100.5e-12
    area = np.trapezoid(1 - out[settled] / out[-1], time[settled])
    assert area == pytest.approx(30e-12, rel=0.05)


def test_cell_gain_sign(folder):
    _, values = step_response(folder, ["n1 a b m", ".model m aegeq_cell gain=-2"], ["b"])
    assert values[-1, 0] == pytest.approx(-20e-3, rel=1e-3)


def test_error_core_static_transfer(folder):
    _, values = step_response(folder, ["n1 a e m", ".model m aegeq_errcore a=4 b=400 c=1m tau=20p"], ["e"])
    assert values[-1, 0] == pytest.approx(4 * 0.01 - 400 * 1e-6 + 1e-3, rel=1e-3)


def test_integrator_holds_then_integrates(folder):
    _, values = step_response(folder, ["n1 a w m", ".model m aegeq_integ rate=1e9 preset=0.1 t_release=300p"], ["w"])
    # 10 mV of gradient at 1e9 per second over the 300 ps after release
    assert values[-1, 0] == pytest.approx(0.1 + 1e9 * 10e-3 * 300e-12, rel=0.01)


def test_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog V(a) <+ undefined_name; endmodule\n")
    monkeypatch.setattr(lane_model, "SOURCE", broken)
    with pytest.raises(lane_model.ModelError):
        lane_model.compile_model(tmp_path)


def test_adder_offset_loop_nulls_a_step(folder):
    # rate times k is 1e10 rad/s, so the step decays with a 100 ps time constant
    time, values = step_response(folder, ["vb b 0 0", "n1 a b y m", ".model m aegeq_adder k=0.5 rate=2e10"], ["y"])
    out = values[:, 0]
    assert out[np.argmin(np.abs(time - 200e-12))] == pytest.approx(10e-3 * np.exp(-0.995), rel=0.02)
    assert 0 < out[-1] < 0.1e-3
