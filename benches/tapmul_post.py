"""Tap multiplier figures from the DC sweeps of benches/tapmul.sp."""

import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
from measure.transfer import line_deviation, line_fit, read_columns  # noqa: E402
from deck_cpu import deck_seconds  # noqa: E402

A = 0.1            # specification amplitude, single-ended
H_SMALLEST = 0.25  # weights below this carry no usable full scale
H_RANGE = 1.6      # largest weight the lane must reach


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = glob.glob(os.path.join(folder, "tapmul_dw_*"))
    if len(files) != 9:
        raise SystemExit(f"expected 9 sweeps in {folder}, found {len(files)}")

    sweeps = []
    for path in files:
        weight = float(path.rsplit("_", 1)[1])
        _, pin, x0, common, out = read_columns(path, 5)
        span = abs(pin) <= 2 * 1.3 * A + 1e-9
        sweeps.append((weight, pin[span], x0[span], common[span], out[span]))
    sweeps.sort(key=lambda sweep: sweep[0])

    # MULTIPLIER ALONE
    # The common-load voltage against its own data input, at each weight whose h is usable.
    gains = {sweep[0]: line_fit(sweep[1], sweep[4])[0] for sweep in sweeps}
    multiplier = chain = 0.0
    for weight, pin, x0, common, out in sweeps:
        h = gains[weight]
        if abs(h) < H_SMALLEST or abs(h) > H_RANGE:
            continue
        swing = abs(line_fit(x0, common)[0]) * 2 * 1.3 * A * 0.85
        multiplier = max(multiplier, line_deviation(x0, common, swing))
        if 0.7 <= abs(h) <= 1.3:  # pin to output near the converged h0, where the output peaks at 1.3 A
            chain = max(chain, line_deviation(pin, out, abs(h) * 2 * 1.3 * A))

    print(f"h_max = {max(gains.values()):.4f}")
    print(f"h_min = {min(gains.values()):.4f}")
    print(f"lin_err_pct = {100 * multiplier:.3f}")
    print(f"chain_lin_err_pct = {100 * chain:.3f}")
    rising = sorted((gains[w], w) for w in gains if w >= 0)
    for (g0, w0), (g1, w1) in zip(rising, rising[1:]):
        if g0 <= 1 <= g1:
            print(f"w_unit_mv = {1000 * (w0 + (1 - g0) * (w1 - w0) / (g1 - g0)):.2f}")
            break
    else:
        print("w_unit_mv = nan")
    print(f"cpu_s = {deck_seconds(folder):.2f}")


if __name__ == "__main__":
    main()
