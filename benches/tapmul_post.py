"""Tap multiplier and adder figures from the sweeps of benches/tapmul.sp."""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
from measure.group_delay import band_stats, group_delay, read_wrdata  # noqa: E402
from measure.transfer import line_deviation, line_fit, read_columns  # noqa: E402
from deck_cpu import deck_seconds  # noqa: E402

A = 0.1            # specification amplitude, single-ended
H_SMALLEST = 0.25  # weights below this carry no usable full scale
H_RANGE = 1.6      # largest weight the lane must reach
H_CONVERGED = 1.0  # converged h0, where the output peaks at 1.3 A before the echo is removed
BAND = (0.5e9, 3e9)
SWEEPS = 9
COLUMNS = 18       # scale and 17 vectors


# SWEEP FILES

def weight_of(path):
    return float(path.rsplit("_", 1)[1])


def read_sweeps(folder):
    files = glob.glob(os.path.join(folder, "tapmul_dw_*"))
    if len(files) != SWEEPS:
        raise ValueError(f"expected {SWEEPS} DC sweeps in {folder}, found {len(files)}")
    sweeps = []
    for path in files:
        columns = read_columns(path, COLUMNS)
        pin = columns[1]
        if np.min(pin) > -2 * 1.3 * A or np.max(pin) < 2 * 1.3 * A:
            raise ValueError(f"{path} does not reach 1.3 A at the pins")
        span = np.abs(pin) <= 2 * 1.3 * A
        columns = [column[span] for column in columns]
        ac_path = os.path.join(folder, f"tapmul_ac_{path.rsplit('_', 1)[1]}")
        freq, response = read_wrdata(ac_path)
        sweeps.append({
            "weight": weight_of(path),
            "pin": columns[1],
            "x0": columns[2],
            "common": columns[3],
            "out": columns[4],
            "collectors": columns[5:7],
            "bases": columns[7:11],
            "stages": columns[5:7] + columns[11:15],
            "adder": columns[15],
            "taps": columns[16:18],
            "freq": freq,
            "response": response,
        })
    sweeps.sort(key=lambda sweep: sweep["weight"])
    return sweeps


# FIGURES

def lowest_vcb(collectors, bases):
    """Lowest collector-to-base voltage of a quad at any point, every collector against every base."""
    collectors = np.asarray(collectors, dtype=float)
    bases = np.asarray(bases, dtype=float)
    if collectors.ndim != 2 or bases.ndim != 2 or collectors.shape[1] != bases.shape[1]:
        raise ValueError("collectors and bases must be rows of equal length")
    return float(np.min(np.min(collectors, axis=0) - np.max(bases, axis=0)))


def lowest_stage_vcb(collectors, bases):
    """Lowest collector-to-base voltage of single devices, each collector against its own base."""
    collectors = np.asarray(collectors, dtype=float)
    bases = np.asarray(bases, dtype=float)
    if collectors.ndim != 2 or collectors.shape != bases.shape:
        raise ValueError("each collector needs its own base, in rows of equal length")
    return float(np.min(collectors - bases))


def worst_within(gains, values, limit):
    """Lowest value over the weights with abs(gain) <= limit.

    Where two neighbouring sweeps bracket +limit or -limit, the value there is interpolated and
    counted too, so the edge of the weight range is covered even if no sweep lands on it.
    """
    gains = np.asarray(gains, dtype=float)
    values = np.asarray(values, dtype=float)
    if gains.shape != values.shape or gains.size < 2:
        raise ValueError("need two or more sweeps of gain and value")
    inside = np.abs(gains) <= limit
    if not np.any(inside):
        raise ValueError("no sweep lies inside the weight range")
    candidates = list(values[inside])
    for index in range(gains.size - 1):
        for edge in (-limit, limit):
            low, high = gains[index], gains[index + 1]
            if min(low, high) < edge < max(low, high):
                fraction = (edge - low) / (high - low)
                candidates.append(values[index] + fraction * (values[index + 1] - values[index]))
    return float(min(candidates))


def at_unit_gain(gains, values):
    """Value interpolated where the gain rises through 1 between neighbouring sweeps."""
    gains = np.asarray(gains, dtype=float)
    values = np.asarray(values, dtype=float)
    if gains.shape != values.shape:
        raise ValueError("gains and values differ in length")
    for index in range(gains.size - 1):
        low, high = gains[index], gains[index + 1]
        if low <= 1 <= high and high > low:
            fraction = (1 - low) / (high - low)
            return float(values[index] + fraction * (values[index + 1] - values[index]))
    raise ValueError("no two neighbouring sweeps bracket a gain of 1")


def path_delay(freq, response):
    return band_stats(freq, group_delay(freq, response), *BAND)[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        sweeps = read_sweeps(folder)
        gains = np.array([line_fit(sweep["pin"], sweep["out"])[0] for sweep in sweeps])

        # MULTIPLIER ALONE
        # The common-load voltage against its own data input, at each weight whose h is usable.
        multiplier = chain = 0.0
        for h, sweep in zip(gains, sweeps):
            if abs(h) < H_SMALLEST or abs(h) > H_RANGE:
                continue
            swing = abs(line_fit(sweep["x0"], sweep["common"])[0]) * 2 * 1.3 * A * 0.85
            multiplier = max(multiplier, line_deviation(sweep["x0"], sweep["common"], swing))
            if 0.7 <= abs(h) <= 1.3:  # pin to output near the converged h0, where the output peaks at 1.3 A
                chain = max(chain, line_deviation(sweep["pin"], sweep["out"], abs(h) * 2 * 1.3 * A))

        # HEADROOM, CURRENT AND DELAY
        vcb = [lowest_vcb(sweep["collectors"], sweep["bases"]) for sweep in sweeps]
        vcb_min = worst_within(gains, vcb, H_RANGE)
        stages = []
        for sweep in sweeps:
            o_p, o_n, m_p, m_n, y_p, y_n = sweep["stages"]
            stages.append(lowest_stage_vcb([m_p, m_n, y_p, y_n], [o_p, o_n, m_p, m_n]))
        adder_vcb = worst_within(gains, stages, H_CONVERGED)
        adder = max(float(np.max(sweep["adder"])) for sweep in sweeps)
        tapmul = max(float(np.max(tap)) for sweep in sweeps for tap in sweep["taps"])
        weights = [sweep["weight"] for sweep in sweeps]
        delays = [path_delay(sweep["freq"], sweep["response"]) for sweep in sweeps]
        w_unit = at_unit_gain(gains, weights)
        delay = at_unit_gain(gains, delays)
    except (OSError, ValueError) as error:
        raise SystemExit(f"tapmul: {error}")

    print(f"h_max = {np.max(gains):.4f}")
    print(f"h_min = {np.min(gains):.4f}")
    print(f"lin_err_pct = {100 * multiplier:.3f}")
    print(f"chain_lin_err_pct = {100 * chain:.3f}")
    print(f"w_unit_mv = {1000 * w_unit:.2f}")
    print(f"vcb_min_v = {vcb_min:.4f}")
    print(f"adder_vcb_min_v = {adder_vcb:.4f}")
    print(f"adder_ma = {1000 * adder:.3f}")
    print(f"tapmul_ma = {1000 * tapmul:.3f}")
    print(f"path_delay_ps = {1e12 * delay:.2f}")
    print(f"cpu_s = {deck_seconds(folder):.2f}")


if __name__ == "__main__":
    main()
