"""Verilog-A lane model: block fits at the corner, convergence from reset and the three-tap channel."""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import lane  # noqa: E402
import lane_model  # noqa: E402
import ngspice_run  # noqa: E402
from measure.converge import converge_symbol, symbol_errors  # noqa: E402
from measure.evm import best_phase, evm, prbs7  # noqa: E402

RESET = (0.5, 0.0)       # reset preset, h0 and h1
RELEASE = 2e-9           # the model's preset opens here, on a symbol boundary
CONVERGE_SYMBOLS = 20000
CHANNEL3 = (1.0, 0.3, 0.1)
CHANNEL3_SYMBOLS = 2000


def reset_weights(maps):
    return [lane.to_weight(maps[0], RESET[0]), lane.to_weight(maps[1], RESET[1])]


def long_run(env, name, params, weights, symbols, channel, cpu):
    """A model run of symbols after the release; returns the record, the symbols sent from
    symbol 1 and the start of symbol 1."""
    start = np.ceil(RELEASE / lane.T - 1e-6) * lane.T
    lead = int(round(start / lane.T))
    data = prbs7(lead + symbols + lane.MARGIN + 1)
    record = lane_model.run(env["folder"], name, params, weights, data, start + (symbols + lane.MARGIN) * lane.T,
                            RELEASE, channel=channel, cpu=cpu)
    return record, data[lead:], float(start)


def convergence(record, sent, start, symbols):
    """Symbol from which the last 100 symbols' EVM stays under 20%, at the phase and lag of the
    record's last PRBS7 period."""
    phase, lag, _ = best_phase(record["t"], record["y"], sent, start, lane.T, lane.A, symbols - lane.PERIOD + 1,
                               symbols)
    errors = symbol_errors(record["t"], record["y"], sent, start, lane.T, phase, lane.A, lag + 1, symbols, lag)
    return converge_symbol(errors, lane_model.WINDOW, lane_model.CONVERGED_EVM) + lag, phase, lag


def main():
    env = lane.environment()
    itune = lane.trim(env)
    trim_cpu = env["cpu"]
    wcm, correction = lane.operating_point(env, itune)
    maps = lane.weight_map(env, itune, wcm, correction)
    with ThreadPoolExecutor(max_workers=2) as pool:
        params = fit.fit_all(env, itune, wcm, maps, pool)
    fit_cpu = env["cpu"] - trim_cpu
    weights = reset_weights(maps)
    (env["folder"] / "model_params.json").write_text(json.dumps({**params, "reset_weights": weights}, indent=1))
    lane_model.compile_model(env["folder"])

    # CONVERGENCE FROM RESET AND THE THREE-TAP CHANNEL, SIDE BY SIDE
    cpu = [0.0]
    with ThreadPoolExecutor(max_workers=2) as pool:
        long = pool.submit(long_run, env, "converge", params, weights, CONVERGE_SYMBOLS, (1.0, lane.ECHO), cpu)
        three = pool.submit(long_run, env, "channel3", params, weights, CHANNEL3_SYMBOLS, CHANNEL3, cpu)
        record, sent, start = long.result()
        record3, sent3, start3 = three.result()
    env["cpu"] += cpu[0]

    symbols, phase, lag = convergence(record, sent, start, CONVERGE_SYMBOLS)
    last = CONVERGE_SYMBOLS - lane.PERIOD + 1
    h0, h1 = lane_model.converged_h(params, record, start, last, CONVERGE_SYMBOLS)
    final_evm = evm(record["t"], record["y"], sent, start, lane.T, phase, lane.A, CONVERGE_SYMBOLS - 99,
                    CONVERGE_SYMBOLS, lag)

    # The phase comes from the period before the last 100 symbols, which it then judges
    judged = CHANNEL3_SYMBOLS - 99
    phase3, lag3, _ = best_phase(record3["t"], record3["y"], sent3, start3, lane.T, lane.A, judged - lane.PERIOD,
                                 judged - 1)
    evm3 = evm(record3["t"], record3["y"], sent3, start3, lane.T, phase3, lane.A, judged, CHANNEL3_SYMBOLS, lag3)

    error = params["error"]
    print(f"itune_ua = {itune * 1e6:.2f}")
    print(f"converge_symbols = {symbols}")
    print(f"h0 = {h0:.4f}")
    print(f"h1 = {h1:.4f}")
    print(f"h1_over_h0 = {h1 / h0:.4f}")
    print(f"final_evm_pct = {100 * final_evm:.3f}")
    print(f"evm_ch3_pct = {100 * evm3:.3f}")
    print(f"input_gain = {params['input']['gain']:.4f}")
    for name in ("cell_a", "cell_b", "cell_c"):
        print(f"{name}_gain = {params[name]['gain']:.4f}")
        print(f"{name}_delay_ps = {params[name]['group_delay'] * 1e12:.2f}")
    print(f"forward_delay_ps = {params['adder']['group_delay'] * 1e12:.2f}")
    print(f"offset_loop_k = {params['adder']['k']:.4f}")
    print(f"offset_loop_ugf_mhz = {params['adder']['ugf'] * 1e-6:.4f}")
    print(f"error_amplitude_mv = {error['amplitude'] * 1e3:.2f}")
    print(f"error_skew_ps = {(error['t2'] - error['t1']) * 1e12:.2f}")
    print(f"path_delay_ps = {(params['adder']['group_delay'] + error['t1'] + error['timing_tau']) * 1e12:.2f}")
    print(f"regressor_delay_ps = {params['regressor0']['group_delay'] * 1e12:.2f}")
    print(f"gradient_delay_ps = {params['gradient']['node_delay'] * 1e12:.2f}")
    print(f"integrator_rate_per_ns = {params['integrator']['rate'] * 1e-9:.4f}")
    print(f"trim_cpu_s = {trim_cpu:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"model_cpu_s = {cpu[0]:.1f}")
    print(f"cpu_s = {env['cpu']:.1f}")
    np.savez(env["folder"] / "model_converge.npz", t=record["t"][::lane_model.RECORD_STRIDE],
             y=record["y"][::lane_model.RECORD_STRIDE], w0=record["w0"][::lane_model.RECORD_STRIDE],
             w1=record["w1"][::lane_model.RECORD_STRIDE], sent=sent, start=start, period=lane.T, phase=phase, lag=lag)


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.RunError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")
