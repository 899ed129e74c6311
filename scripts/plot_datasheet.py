"""Datasheet plots from a sign-off run's folders: group delay at every corner, and the drift samples."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DELAY_LIMITS = (47, 53)
RIPPLE = 4
DRIFT_LIMIT = 3


def group_delay(spec, output, view):
    """Group delay from 0.1 to 5 GHz at each corner's trimmed itune, from the delay bench's curves."""
    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for corner in CORNERS:
        path = Path(spec) / "delay" / corner / "group_delay.npz"
        if not path.exists():
            raise SystemExit(f"missing {path}")
        curve = np.load(path)
        band = (curve["freq"] >= 0.1e9) & (curve["freq"] <= 5e9)
        label = f"{corner}, itune {float(curve['itune']) * 1e6:.0f} uA"
        axis.plot(curve["freq"][band] / 1e9, curve["delay"][band] * 1e12, label=label, lw=1)
    for limit in DELAY_LIMITS:
        axis.axhline(limit, color="k", lw=0.5, ls=":")
    axis.set_xscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("group delay x0 to x1 (ps)")
    axis.set_title(f"Delay cell, {view}", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def drift(spec, output):
    """Histogram of the drift bench's rate over its mismatch samples."""
    rates = []
    for log in sorted((Path(spec) / "drift").glob("*sample_*/run.log")):
        found = re.findall(r"(?m)^rate_pct = (\S+)$", log.read_text())
        if len(found) != 1:
            raise SystemExit(f"{log} holds {len(found)} rate_pct lines")
        rates.append(float(found[0]))
    if not rates:
        raise SystemExit(f"no drift samples under {spec}")
    rates = np.array(rates)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.hist(rates, bins=np.arange(0, max(rates.max(), DRIFT_LIMIT) + 0.5, 0.5), color="tab:blue")
    axis.axvline(DRIFT_LIMIT, color="k", lw=0.8, ls="--")
    passed = int(np.count_nonzero(rates < DRIFT_LIMIT))
    axis.set_title(f"{passed} of {len(rates)} samples under {DRIFT_LIMIT}% at 2.25 V, 0 C (schematic)", fontsize=9)
    axis.set_xlabel("update rate with e zeroed (% of full-scale rate)")
    axis.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[1] not in ("group_delay", "drift"):
        raise SystemExit("usage: plot_datasheet.py group_delay SPEC_DIR OUT.png VIEW | drift SPEC_DIR OUT.png")
    if sys.argv[1] == "group_delay":
        group_delay(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else "extracted")
    else:
        drift(sys.argv[2], sys.argv[3])
