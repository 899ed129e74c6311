"""EVM of the last 100 symbols and both weights against symbols, from one model bench run."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import lane_model  # noqa: E402
from measure.converge import symbol_errors  # noqa: E402


def main(run_folder, folder):
    run_folder, folder = Path(run_folder), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = np.load(run_folder / "model_converge.npz")
    params = json.loads((run_folder / "model_params.json").read_text())
    period, start, lag = float(run["period"]), float(run["start"]), int(run["lag"])
    count = int(np.floor((run["t"][-1] - start - float(run["phase"])) / period))
    count = min(count, len(run["sent"]) + lag)
    errors = symbol_errors(run["t"], run["y"], run["sent"], start, period, float(run["phase"]), lane_model.lane.A,
                           lag + 1, count, lag)
    window = lane_model.WINDOW
    squares = np.concatenate([[0.0], np.cumsum(errors**2)])
    rms = np.sqrt((squares[window:] - squares[:-window]) / window)
    symbols = np.arange(window, errors.size + 1) + lag

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(symbols, 100 * rms, lw=0.8)
    upper.axhline(100 * lane_model.CONVERGED_EVM, color="k", lw=0.6, ls="--")
    upper.set_yscale("log")
    upper.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    upper.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    upper.set_yticks([2, 3, 5, 10, 20, 50])
    upper.set_ylabel("EVM of the last 100 symbols (%)")
    upper.set_title("Verilog-A lane model from h0 = 0.5, h1 = 0")
    position = (run["t"] - start) / period
    for tap in (0, 1):
        lower.plot(position, lane_model.weight_h(params, tap, run[f"w{tap}"]), lw=0.8, label=f"h{tap}")
    lower.set_xlabel("symbol")
    lower.set_ylabel("weight as h (pins to x_eq)")
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "model_converge.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/plot_model.py MODEL_RUN_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
