"""Gradient Jacobian of the adaptation loop, measured in the lane with the weights held.

Usage: loop_jacobian.py LANE_RUN_FOLDER [STEP_V]

LANE_RUN_FOLDER is a finished lane bench run (signoff sim ... lane --out X gives
X/spec/lane/CORNER). Its header, netlist, trim and pre-run are reused: the weights are held on
their presets at the pre-run's fourth period and STEP_V off it on each tap in turn, the input runs
PRBS7, and each gradient node is averaged over the second period. Needs SPICE_USERINIT_DIR as the
lane run had it (signoff writes it under build/signoff/NAME/spice).
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402
from measure.transfer import read_columns  # noqa: E402

PERIOD = 127


def held_gradient(source, name, itune, wcm, weights):
    folder = source / f"jacobian_{name}"
    folder.mkdir(exist_ok=True)
    env = {"folder": folder, "vdd": float(os.environ["SIGNOFF_VDD"]), "vdig": float(os.environ["SIGNOFF_VDIG"]),
           "cpu": 0.0, "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"]}
    data = lane.prbs7(2 * PERIOD + 10)
    lines = lane.lane_lines(env, itune, lane.presets(wcm, weights), en_dc=(1, 0)) + lane.source_lines(env, data)
    control = [lane.SHUNT, "save xl.g0_p xl.g0_n xl.g1_p xl.g1_n xl.w0_p xl.w0_n xl.w1_p xl.w1_n",
               f"tran {lane.STEP:.3e} {2 * PERIOD * lane.T:.4e} 0 {lane.STEP:.3e}", "set wr_singlescale",
               "set wr_vecnames",
               "wrdata held v(xl.w0_p)-v(xl.w0_n) v(xl.w1_p)-v(xl.w1_n) v(xl.g0_p)-v(xl.g0_n) v(xl.g1_p)-v(xl.g1_n)"]
    lane.run_deck(env, "held", lines, control)
    time_points, w0, w1, g0, g1 = read_columns(folder / "held", 5)
    window = time_points >= PERIOD * lane.T
    return np.array([w0[window].mean(), w1[window].mean()]), np.array([g0[window].mean(), g1[window].mean()])


def main():
    source = Path(sys.argv[1]).resolve()
    step = float(sys.argv[2]) if len(sys.argv) > 2 else 0.01
    header = (source / "header.spice").read_text()
    os.environ.update(SIGNOFF_HEADER=str(source / "header.spice"), SIGNOFF_NETLIST=str(source / "cells.spice"),
                      SIGNOFF_VDD=re.search(r"param vdd=(\S+)", header).group(1),
                      SIGNOFF_VDIG=re.search(r"param vdig=(\S+)", header).group(1))
    log = (source / "command.log").read_text()
    itune = float(re.search(r"(?m)^iitune itune 0 (\S+)", (source / "prerun.sp").read_text()).group(1))
    wcm = float(re.search(r"(?m)^wcm_v = (\S+)", (source / "op.log").read_text() + log).group(1))
    waves = np.load(source / "lane_waves.npz")
    start = float(waves["start"]) + 3 * PERIOD * lane.T
    window = (waves["pre_t"] >= start) & (waves["pre_t"] < start + PERIOD * lane.T)
    centre = np.array([waves["pre_w0"][window].mean(), waves["pre_w1"][window].mean()])

    points = {"centre": centre, "tap0": centre + [step, 0.0], "tap1": centre + [0.0, step]}
    with ThreadPoolExecutor(3) as pool:
        runs = dict(zip(points, pool.map(lambda item: held_gradient(source, item[0], itune, wcm, item[1]),
                                         points.items())))
    weights = np.column_stack([runs[name][0] - runs["centre"][0] for name in ("tap0", "tap1")])
    gradients = np.column_stack([runs[name][1] - runs["centre"][1] for name in ("tap0", "tap1")])
    jacobian = gradients @ np.linalg.inv(weights)
    values, vectors = np.linalg.eig(jacobian)
    print("jacobian =", np.array2string(jacobian, precision=4).replace("\n", ""))
    print("eigenvalues =", np.array2string(values, precision=4))
    print("eigenvectors =", np.array2string(vectors.T, precision=3).replace("\n", ""))


if __name__ == "__main__":
    main()
