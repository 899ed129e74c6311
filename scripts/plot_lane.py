"""Eye diagram and weight trajectories of one lane bench run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(waves, folder):
    run = np.load(waves)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period, start = float(run["period"]), float(run["start"])

    # EYE OVER THE MEASURED SYMBOLS
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    time_points, output = run["t"], run["y"]
    for symbol in range(200, 300):
        origin = start + (symbol - 1) * period + float(run["phase"]) - period
        mask = (time_points >= origin) & (time_points <= origin + 2 * period)
        axis.plot((time_points[mask] - origin) * 1e12, output[mask] * 1e3, color="tab:blue", alpha=0.25, lw=0.8)
    axis.axvline(period * 1e12, color="k", lw=0.6, ls="--")
    axis.axhline(100, color="k", lw=0.5, ls=":")
    axis.axhline(-100, color="k", lw=0.5, ls=":")
    axis.set_xlabel("time within two symbols (ps)")
    axis.set_ylabel("x_eq, single-ended (mV)")
    axis.set_title("Lane output, symbols 201 to 300")
    figure.tight_layout()
    figure.savefig(folder / "lane_eye.png")

    # WEIGHTS
    # The weight voltages are read as h through the bench's DC weight maps.
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for key, label in (("pre_w0", "h0 pre-run"), ("pre_w1", "h1 pre-run"), ("w0", "h0 EVM run"), ("w1", "h1 EVM run")):
        times = run["pre_t"] if key.startswith("pre") else run["t"]
        table = run["h_table" + key[-1]]
        axis.plot((times - start) / period, np.interp(run[key], table[:, 0], table[:, 1]), label=label, lw=1)
    axis.set_xlabel("symbol")
    axis.set_ylabel("weight as h (pins to x_eq)")
    axis.legend(fontsize=8)
    axis.set_title("Weight trajectories")
    figure.tight_layout()
    figure.savefig(folder / "lane_weights.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lane.py WAVES.npz FOLDER")
    main(sys.argv[1], sys.argv[2])
