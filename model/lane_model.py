"""The Verilog-A lane: its deck from fitted parameters, its OpenVAF build and its runs."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import ngspice_run  # noqa: E402
from measure.evm import best_phase, evm  # noqa: E402
from measure.transfer import read_columns  # noqa: E402

SOURCE = ROOT / "model" / "aegeq_lane.va"
OSDI = "aegeq_lane.osdi"
STEP = 10e-12            # largest model time step; 5 ps moves y by 0.2 mV rms over 20,000 symbols
HLEVEL = 2.3             # the model's common mode only sets the input termination's reference
RECORD_STRIDE = 2        # keep every second point of a long record
WINDOW = 100             # symbols in an EVM window
CONVERGED_EVM = 0.2      # the specification's convergence level


class ModelError(ngspice_run.RunError):
    pass


def compile_model(folder):
    """OpenVAF build of the model into the run folder; any failure raises."""
    target = Path(folder) / OSDI
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError("openvaf failed: " + (result.stderr or result.stdout)[-2000:])
    return target


def taus(values, names):
    if len(values) != len(names):
        raise ModelError(f"{len(values)} pole times for {len(names)} poles")
    return " ".join(f"{name}={value:.6e}" for name, value in zip(names, values))


def model_lines(params, weights, release):
    """Model cards and instances of the lane. weights are the two differential weight presets."""
    four = ["tau1", "tau2", "tau3", "tau4"]
    error, gradient, integrator = params["error"], params["gradient"], params["integrator"]
    lines = [
        f".model m_input aegeq_input gain={params['input']['gain']:.6e} vcm={HLEVEL} rterm=50 "
        + taus(params["input"]["taus"], four),
    ]
    for cell in ("cell_a", "cell_b", "cell_c"):
        lines.append(f".model m_{cell} aegeq_cell gain={params[cell]['gain']:.6e} " + taus(params[cell]["taus"], four))
    for tap in (0, 1):
        coefficients = [value * params["tap_dynamic"] for value in params[f"tap{tap}"]]
        offset = params["tap_offset"] if tap == 0 else 0.0
        polynomial = " ".join(f"h{k}={value:.6e}" for k, value in enumerate(coefficients))
        lines.append(f".model m_tap{tap} aegeq_tap {polynomial} limit={params['tap_limit']:.6e} offset={offset:.6e}")
    lines += [
        ".model m_adder aegeq_adder " + taus(params["adder"]["taus"], four)
        + f" k={params['adder']['k']:.6e} rate={params['adder']['rate']:.6e}",
        f".model m_error aegeq_errcore a={error['a'] * error['dynamic']:.6e} b={error['b'] * error['dynamic']:.6e} "
        f"c={error['c']:.6e} "
        + taus(error["lin"], ["lin1", "lin2", "lin3"]) + " " + taus(error["cub"], ["cub1", "cub2", "cub3"])
        + f" tau={error['tau']:.6e}",
    ]
    for tap in (0, 1):
        network = params[f"regressor{tap}"]
        lines.append(
            f".model m_grad{tap} aegeq_gradmul own_gain={network['own_gain']:.6e} "
            + taus(network["own"], ["own1", "own2", "own3"])
            + f" other_gain={network['other_gain']:.6e} " + taus(network["other"], ["other1", "other2", "other3"])
            + f" quad_tau={network['tau']:.6e} quad_offset={network['offset']:.6e}"
            + f" quad_limit={gradient['quad_limit']:.6e} error_limit={gradient['error_limit']:.6e} "
            + taus(gradient["error_delays"], ["error1", "error2", "error3"])
            + f" gain={gradient['gain']:.6e} offset={gradient['offset']:.6e} node_tau={gradient['node_tau']:.6e}")
        lines.append(
            f".model m_integ{tap} aegeq_integ rate={integrator['rate']:.6e} leak={integrator['leak']:.6e} "
            f"offset={integrator['offset']:.6e} " + taus(integrator["lag"], ["lag1", "lag2"])
            + f" preset={weights[tap]:.6e} t_release={release:.6e}")
    lines += [
        "nin in_p in_n x0 m_input",
        "ncella x0 x1 m_cell_a",
        "ncellb x1 x2 m_cell_b",
        "ncellc x2 x3 m_cell_c",
        "ntap0 x0 w0 t0 m_tap0",
        "ntap1 x1 w1 t1 m_tap1",
        "nadd t0 t1 y m_adder",
        "nerr y e m_error",
        "ngrad0 x2 x3 e g0 m_grad0",
        "ngrad1 x3 x2 e g1 m_grad1",
        "ninteg0 g0 w0 m_integ0",
        "ninteg1 g1 w1 m_integ1",
    ]
    return lines


def channel_lines(data, channel):
    """PRBS7 through the channel from 50 ohm, as the lane bench's source. channel holds the taps
    at 0, T/2, T and so on.

    The first symbol is sent as rest, as the lane bench sends it, because the adder's offset loop
    settles in the operating point and would otherwise hold half a symbol for microseconds.
    """
    if len(channel) == 2 and channel[0] == 1.0 and channel[1] == lane.ECHO:
        return lane.source_lines(None, data)
    grid = np.arange(0, (len(data) + 1) * lane.T + 1e-15, lane.EDGE / 2)
    data = np.concatenate([[0.0], np.asarray(data, dtype=float)[1:]])
    received = lane.A * sum(tap * lane.nrz(grid - index * lane.T / 2, data) for index, tap in enumerate(channel))
    bend = np.abs(np.diff(received, 2)) > 1e-9
    keep = np.concatenate([[True], bend, [True]])
    points = [f"+ {time_point:.6e} {2 * value:.6e}" for time_point, value in zip(grid[keep], received[keep])]
    return ["vdata d 0 pwl(", *points, "+ )", "bsp sp 0 v = hlevel + v(d)", "bsn sn 0 v = hlevel - v(d)",
            "rsp sp in_p 50", "rsn sn in_n 50"]


def run(folder, name, params, weights, data, stop, release, channel=(1.0, lane.ECHO), cpu=None):
    """One model run; returns the record (t, y, w0, w1, x0, e) and adds its CPU seconds to cpu[0]."""
    folder = Path(folder)
    if not (folder / OSDI).exists():
        raise ModelError(f"{OSDI} is not built in {folder}")
    lines = [f".param hlevel = {HLEVEL}"] + channel_lines(data, channel) + model_lines(params, weights, release)
    control = [f"pre_osdi {OSDI}", "save y w0 w1 x0 e", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_wave v(y) v(w0) v(w1) v(x0) v(e)"]
    _, spent = ngspice_run.run(folder, f"aegeq lane model, {name}", lines, control)
    if cpu is not None:
        cpu[0] += spent
    columns = read_columns(folder / f"{name}_wave", 6)
    record = dict(zip(["t", "y", "w0", "w1", "x0", "e"], columns))
    if record["t"][-1] < stop * (1 - 1e-6):
        raise ModelError(f"the model run {name} ended at {record['t'][-1]:.4e} s, before {stop:.4e} s")
    return record


def weight_h(params, tap, weight):
    """h of a model weight as the lane's weight map gives it, from the pins to the output."""
    coefficients = params[f"tap{tap}"]
    return params["tap_scale"][tap] * sum(value * weight**power for power, value in enumerate(coefficients))


def converged_h(params, record, start, first, last):
    """Both taps' h over symbols first..last, from the mean weights."""
    return [weight_h(params, tap, lane.window_mean(record, f"w{tap}", start, first, last)) for tap in (0, 1)]
