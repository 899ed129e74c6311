"""Long model records outside CI: convergence at every corner, and sweeps of echo and amplitude."""

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import lane  # noqa: E402
import lane_model  # noqa: E402
import model as bench  # noqa: E402
from measure.evm import evm  # noqa: E402

USAGE = """usage: python3 model/records.py converge RUNS OUT    (the model bench's runs in RUNS/<corner>)
       python3 model/records.py echo RUN OUT         (echo 0 to 0.5 on the parameters fitted in RUN)
       python3 model/records.py amplitude RUN OUT    (input 0.5 to 1.5 A on the same parameters)"""
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ECHOES = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
AMPLITUDES = [0.5, 0.75, 1.0, 1.25, 1.5]
SYMBOLS = 20000
FIGURES = ["converge_symbols", "h1_over_h0", "final_evm_pct", "evm_ch3_pct", "cell_a_gain", "cell_b_gain",
           "cell_c_gain", "error_amplitude_mv", "cpu_s"]


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise SystemExit(f"{name} is printed {len(found)} times in the model bench's log")
    return found[0]


def converge_table(runs, out):
    rows = ["| figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    logs = {}
    for corner in CORNERS:
        path = Path(runs) / corner / "command.log"
        if not path.exists():
            raise SystemExit(f"no model bench run at {corner} ({path})")
        logs[corner] = path.read_text()
    for name in FIGURES:
        rows.append(f"| {name} | " + " | ".join(printed(logs[corner], name) for corner in CORNERS) + " |")
    (Path(out) / "converge.txt").write_text("Model, convergence from h0 = 0.5, h1 = 0 over 20,000 symbols\n\n"
                                            + "\n".join(rows) + "\n")


def sweep_run(folder, name, params, weights, channel, cpu):
    record, sent, start = bench.long_run({"folder": folder}, name, params, weights, SYMBOLS, channel, cpu)
    symbols, phase, lag = bench.convergence(record, sent, start, SYMBOLS)
    h0, h1 = lane_model.converged_h(params, record, start, SYMBOLS - lane.PERIOD + 1, SYMBOLS)
    final = evm(record["t"], record["y"], sent, start, lane.T, phase, lane.A, SYMBOLS - 99, SYMBOLS, lag)
    return symbols, h1 / h0, 100 * final


def sweep(run, out, kind):
    params = json.loads((Path(run) / "model_params.json").read_text())
    folder = Path(out) / kind
    folder.mkdir(parents=True, exist_ok=True)
    lane_model.compile_model(folder)
    if kind == "echo":
        cases = [(f"{echo:.1f}", (1.0, echo)) for echo in ECHOES]
        heading = "| echo | converge_symbols | h1_over_h0 | final_evm_pct |"
    else:
        cases = [(f"{scale:.2f}", (scale, scale * lane.ECHO)) for scale in AMPLITUDES]
        heading = "| amplitude (A) | converge_symbols | h1_over_h0 | final_evm_pct |"
    cpu = [0.0]
    rows = [heading, "|---|---|---|---|"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(sweep_run, folder, f"{kind}_{label}", params, params["reset_weights"], channel, cpu)
                   for label, channel in cases]
        for (label, _), future in zip(cases, futures):
            try:
                symbols, ratio, final = future.result()
                rows.append(f"| {label} | {symbols} | {ratio:.4f} | {final:.2f} |")
            except (lane_model.ModelError, ValueError) as error:
                rows.append(f"| {label} | failed: {error} | | |")
    (Path(out) / f"{kind}.txt").write_text(f"Model at the corner of {run}, from h0 = 0.5, h1 = 0 over 20,000 symbols, "
                                           f"{cpu[0]:.0f} CPU-s\n\n" + "\n".join(rows) + "\n")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("converge", "echo", "amplitude"):
        raise SystemExit(USAGE)
    kind, source, out = sys.argv[1:]
    Path(out).mkdir(parents=True, exist_ok=True)
    if kind == "converge":
        converge_table(source, out)
    else:
        sweep(source, out, kind)


if __name__ == "__main__":
    main()
