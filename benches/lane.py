"""Whole-lane bench: trim, weight map, pre-run, noise and the EVM run, with the control logic in Icarus."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from measure.evm import best_phase, evm, prbs7, static_offset, with_noise  # noqa: E402
from measure.skew import fit_delay, fit_error_timing  # noqa: E402
from measure.transfer import line_fit, read_columns  # noqa: E402
import ngspice_run  # noqa: E402

A = 0.1                 # specification amplitude, single-ended
T = 100e-12             # symbol period at 10 GBd
ECHO = 0.3              # channel 1 + 0.3 z^-1/2
EDGE = 20e-12           # source edges
CLOCK = 2e-9            # control clock, 500 MHz
PRESET_CYCLES = 3       # preset length in the lane runs; the RTL default is longer
CROSS = 0.7             # share of the other tap in each gradient multiplier's regressor
RELEASE_PRESET_CYCLES = 8  # long enough for the weights to settle on their presets at ss_hot
RELEASE_SETTLED = (2e-9, 3e-9)  # after en2 falls at the pin, past both level shifters at ss_cold
SHUNT = "option rshunt=1e12"  # 1 Tohm on every node: npn13G2 self-heating stalls cold or hot operating points
# KLU for the transients: the same waveforms as the default solver to 1e-7 mV at tt, in 0.6 of the
# CPU time. Not for .noise, which KLU breaks, nor for the DC weight map, whose first point it lost.
KLU = "option klu"
RELEASE_DELAY = 1e-9    # level shifter and switch delay after en1 falls at the lane's pin
HOLD_FROM = 40          # the held run asserts the hold pin at this symbol, for HOLD_SYMBOLS
HOLD_SYMBOLS = 100
HOLD_SETTLED = (1e-9, 2e-9)  # after freeze changes at the pin, past its level shifter and steering
LATEST_START = 7.5e-9   # the transient covers symbol 1 starting no later than this
SYMBOLS = 300
PERIOD = 127            # PRBS7
PRERUN_PERIODS = 5
MARGIN = 4              # symbols simulated past the last one, for the lane's latency
STEP = 5e-12            # largest transient step
WEIGHT_FULL_SCALE = 0.3  # differential weight voltage of full steering
SETTLE_SYMBOL = 200
# Nets on the lane instance xl, in the order of aegeq_lane's ports
LANE_NETS = ["in_p", "in_n", "out_p", "out_n", "iref", "itune", "wp0p", "wp0n", "wp1p", "wp1n", "en1", "en2", "freeze",
             "vdd", "vdig", "0"]
# The running lane's waveforms pass more than one pole, so its timing fits are allowed twice the
# residual of a bench drive, and print it.
FIT_RESIDUAL = 0.3


class BenchError(ngspice_run.RunError):
    pass


# ENVIRONMENT AND RUNS

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDIG", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    env["folder"] = Path(env["SIGNOFF_DIR"])
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["vdig"] = float(env["SIGNOFF_VDIG"])
    env["corner"] = env["SIGNOFF_CORNER"]
    env["sample"] = int(os.environ.get("SIGNOFF_SEED") or 0)
    env["cpu"] = 0.0
    env["lock"] = threading.Lock()
    return env


def run_deck(env, name, lines, control):
    text, cpu = ngspice_run.run(env["folder"], f"aegeq lane bench, {name}", lines, control)
    with env["lock"]:
        env["cpu"] += cpu
    return text


def klu_transient(env, name, lines, control):
    """A transient deck on KLU, started from an operating point that the default solver found.

    KLU loses the lane's operating point at some presets, stalling on the bandgap core's npn13G2,
    while the default solver finds it in one pass. So an operating point of the same circuit runs
    first, and its node voltages enter the KLU run as .nodeset lines.
    """
    written = env["folder"] / f"{name}_nodes.txt"
    if written.exists():
        written.unlink()
    run_deck(env, f"{name}_op", lines, [SHUNT, "op", f"wrnodev {written.name}"])
    found = re.findall(r"(?m)^\.ic (v\(\S+\) = \S+)$", written.read_text() if written.exists() else "")
    if len(found) < 100:
        raise BenchError(f"the operating point of {name} wrote {len(found)} node voltages")
    nodeset = env["folder"] / f"{name}_nodeset.spice"
    nodeset.write_text("".join(f".nodeset {line}\n" for line in found))
    return run_deck(env, name, lines + [f".include {nodeset}"], [SHUNT, KLU] + control)


def echoed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number")
    return value


# CIRCUIT

def lane_lines(env, itune, wpre, en_dc=None, ctrl="ctrl.vvp", hold=None, offset_hold=None):
    """The lane between a 50 ohm source and its output load. wpre holds the four preset levels,
    each a number or a behavioural source's expression.

    With en_dc the enables are DC levels (for operating points, maps and noise) and freeze is low;
    without it the control RTL drives en1, en2 and freeze through bridges, and hold, a list of
    (time, 0 or 1) corners, drives its asynchronous hold pin (low throughout by default).
    offset_hold, a voltage, holds the adder's offset correction for DC sweeps.
    """
    vdd, vdig = env["vdd"], env["vdig"]
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'aegeq_lane.spice'}",
        f".param hlevel = {vdd - 0.2:.4f}",
        f"vsup vdd 0 {vdd}",
        f"vdigsup vdig 0 {vdig}",
        "iiref iref 0 100u",
        f"iitune itune 0 {itune:.6e}",
        f"xl {' '.join(LANE_NETS)} aegeq_lane",
        "",
        "* PRESET LEVELS, 100 OHM SOURCES",
    ]
    for node, level in zip(("wp0p", "wp0n", "wp1p", "wp1n"), wpre):
        source = f"b{node} s_{node} 0 v = {level}" if isinstance(level, str) else f"vs_{node} s_{node} 0 {level:.6f}"
        lines += [source, f"rs_{node} s_{node} {node} 100"]
    lines += [
        "",
        "* OUTPUT LOAD: ONE TAP MULTIPLIER DATA INPUT AND 50 FF PER SIDE",
        "* The next stage has its own bias and supply, so the lane's power is read from vsup alone.",
        f"vsup_load vddl 0 {vdd}",
        "iiref_load irefl 0 100u",
        "iitune_load itunel 0 100u",
        "xbias_load irefl itunel nbl pbl ntunel wcml vddl 0 aegeq_bias",
        "xload out_p out_n wcml wcml lo_p lo_n nbl pbl vddl 0 aegeq_tapmul",
        "rlo_p vddl lo_p 200",
        "rlo_n vddl lo_n 200",
        "xcl_p out_p 0 cap_cmim w=5.8u l=5.8u",
        "xcl_n out_n 0 cap_cmim w=5.8u l=5.8u",
    ]
    if offset_hold is not None:
        lines += ["* The offset loop would null a swept DC input, so its correction is held.",
                  f"voffset_hold xl.xadd.oc xl.xadd.od {offset_hold:.6f}"]
    if en_dc is not None:
        lines += [f"ven1 en1 0 {en_dc[0] * vdig}", f"ven2 en2 0 {en_dc[1] * vdig}", "vfreeze freeze_s 0 0",
                  "rfreeze freeze_s freeze 1k"]
    else:
        corners = " ".join(f"{moment:.4e} {level * vdig:.3f}" for moment, level in hold_corners(hold or []))
        lines += [
            "",
            "* CONTROL LOGIC IN ICARUS, 50 PS BRIDGE EDGES AND 1 KOHM DRIVERS",
            f"vclk clk 0 pulse(0 {vdig} 1n 50p 50p {CLOCK / 2 - 50e-12:.4e} {CLOCK:.4e})",
            f"vrst rst 0 pwl(0 {vdig} 0.1n {vdig} 0.15n 0 0.6n 0 0.65n {vdig})",
            f"vhold hold 0 pwl({corners})",
            "ain [clk rst hold] [dclk drst dhold] adc_ctrl",
            f".model adc_ctrl adc_bridge in_low={0.3 * vdig:.3f} in_high={0.7 * vdig:.3f} rise_delay=1p fall_delay=1p",
            "actrl [dclk drst dhold] [den1 den2 dfreeze dadapt] ctrl",
            f'.model ctrl d_cosim simulation="ivlng" sim_args=["{ctrl}"] delay=1p',
            "aout [den1 den2] [den1a den2a] dac_ctrl",
            f".model dac_ctrl dac_bridge out_low=0 out_high={vdig} t_rise=50p t_fall=50p",
            "* The outputs are unknown until the reset pulse. Freeze then sits low, because at the bridge's",
            "* default half level its latch is undecided and the operating point fails.",
            "astatus [dfreeze dadapt] [dfreezea dadapta] dac_status",
            f".model dac_status dac_bridge out_low=0 out_high={vdig} out_undef=0 t_rise=50p t_fall=50p",
            "* d_cosim's outputs read low in the operating point, while the controller in reset holds",
            "* en1 and en2 high. A power-on level holds both high until the reset pulse has taken",
            "* effect, so the run starts from the preset with the adder's offset loop settled on it.",
            f"vpor por 0 pwl(0 {vdig} 1n {vdig} 1.05n 0)",
            "ben1 den1p 0 v = max(v(den1a), v(por))",
            "ben2 den2p 0 v = max(v(den2a), v(por))",
            "rdrv1 den1p en1 1k",
            "rdrv2 den2p en2 1k",
            "rdrv3 dfreezea freeze 1k",
            "rdrv4 dadapta adapt 1k",
        ]
    return lines


def hold_corners(hold):
    """PWL corners of the hold pin: low from time zero, then each (time, level) with a 50 ps edge."""
    corners, level = [(0.0, 0)], 0
    for moment, wanted in hold:
        if wanted != level:
            corners += [(moment, level), (moment + 50e-12, wanted)]
            level = wanted
    return corners


def source_lines(env, data):
    """PRBS7 through 1 + 0.3 z^-1/2, from 50 ohm, twice the received swing open-circuit.

    The first symbol is sent as rest, so the operating point sees the input at H, as between
    symbols of balanced data; otherwise the offset loop would settle on half a symbol.
    """
    grid = np.arange(0, (len(data) + 1) * T + 1e-15, EDGE / 2)
    data = np.concatenate([[0.0], np.asarray(data, dtype=float)[1:]])
    received = A * (nrz(grid, data) + ECHO * nrz(grid - T / 2, data))
    # Only the corners of the waveform, because every PWL point is a forced time step.
    bend = np.abs(np.diff(received, 2)) > 1e-9
    keep = np.concatenate([[True], bend, [True]])
    points = [f"+ {time_point:.6e} {2 * value:.6e}" for time_point, value in zip(grid[keep], received[keep])]
    return [
        "vdata d 0 pwl(",
        *points,
        "+ )",
        "bsp sp 0 v = hlevel + v(d)",
        "bsn sn 0 v = hlevel - v(d)",
        "rsp sp in_p 50",
        "rsn sn in_n 50",
    ]


def nrz(time_points, data):
    """NRZ of the symbols with linear edges of EDGE centred on the boundaries; 0 before the first."""
    value = np.zeros_like(time_points)
    previous = 0.0
    for index, symbol in enumerate(data):
        boundary = index * T
        ramp = np.clip((time_points - boundary + EDGE / 2) / EDGE, 0, 1)
        value += (symbol - previous) * ramp
        previous = symbol
    return value


def dc_source_lines(env):
    return ["vsp sp 0 {hlevel}", "vsn sn 0 {hlevel}", "rsp sp in_p 50", "rsn sn in_n 50"]


# STEPS

def trim(env):
    import delay
    os.environ.setdefault("SIGNOFF_DIR", str(env["folder"]))
    found = delay.search(delay.environment())
    env["cpu"] += found.get("cpu", 0.0)
    return found["itune"]


def operating_point(env, itune):
    """wcm, and the adder's offset correction with both weights at zero and the input at rest."""
    lines = lane_lines(env, itune, [env["vdd"] - 1.4] * 4, en_dc=(1, 1)) + dc_source_lines(env)
    control = [SHUNT, "op", "let wcm = v(xl.wcm)", "echo wcm_v = $&wcm", "let correction = v(xl.xadd.oc) - v(xl.xadd.od)",
               "echo correction_v = $&correction"]
    text = run_deck(env, "op", lines, control)
    return echoed(text, "wcm_v"), echoed(text, "correction_v")


def weight_map(env, itune, wcm, correction):
    """DC gain from the pins to the output against each tap's differential weight, the other at zero.

    One DC sweep of a control voltage s walks tap 0's weight out from zero to each side and back,
    then tap 1's, with the input at -10, 0 and +10 mV at each level, so every point starts from the
    last one and only the first solves from scratch. A fresh solve at each level took gmin
    stepping every time and stalled at ff_cold on the npn13G2 self-heating of the wcm follower.
    The levels on the way back to zero are walked through, not kept.
    """
    step = 0.1125
    # (w0, w1, tables the point's gain goes into): both at zero first, then each tap out to each
    # side and back to zero through a level already measured.
    path = [(0.0, 0.0, (0, 1))]
    for tap in (0, 1):
        for side in (1, -1):
            for level, kept in [(side * step * k, True) for k in range(1, 5)] + [(side * 2 * step, False), (0.0, False)]:
                weights = (level, 0.0) if tap == 0 else (0.0, level)
                path.append((*weights, (tap,) if kept else ()))
    inputs = (-0.01, 0.0, 0.01)
    points = [(w0, w1, x) for w0, w1, _ in path for x in inputs]

    def pwl(column):
        return "pwl(v(s), " + ", ".join(f"{index},{point[column]:.6f}" for index, point in enumerate(points)) + ")"

    wpre = [f"{wcm:.6f} + v(wd0) / 2", f"{wcm:.6f} - v(wd0) / 2", f"{wcm:.6f} + v(wd1) / 2", f"{wcm:.6f} - v(wd1) / 2"]
    lines = lane_lines(env, itune, wpre, en_dc=(1, 1), offset_hold=correction) + [
        "vs s 0 0", f"bx x 0 v = {pwl(2)}", f"bwd0 wd0 0 v = {pwl(0)}", f"bwd1 wd1 0 v = {pwl(1)}",
        "bsp sp 0 v = hlevel + v(x)", "bsn sn 0 v = hlevel - v(x)", "rsp sp in_p 50", "rsn sn in_n 50"]
    control = [SHUNT, f"dc vs 0 {len(points) - 1} 1", "set wr_singlescale", "set wr_vecnames",
               "wrdata map v(in_p)-v(in_n) v(out_p)-v(out_n) v(xl.w0_p)-v(xl.w0_n) v(xl.w1_p)-v(xl.w1_n)"]
    run_deck(env, "map", lines, control)
    _, pin, out, w0, w1 = read_columns(env["folder"] / "map", 5)
    if len(pin) != len(points):
        raise BenchError(f"the weight map holds {len(pin)} points, not {len(points)}")
    tables = {0: [], 1: []}
    for index, (_, _, taps) in enumerate(path):
        span = slice(3 * index, 3 * index + 3)
        for tap in taps:
            weight = (w0, w1)[tap]
            tables[tap].append((float(np.mean(weight[span])), line_fit(pin[span], out[span])[0]))
    return {tap: np.array(sorted(table)) for tap, table in tables.items()}


def to_h(table, weight):
    """Interpolated h of a weight voltage; outside the table it fails."""
    if np.any(np.asarray(weight) < table[0, 0]) or np.any(np.asarray(weight) > table[-1, 0]):
        raise BenchError("a weight lies outside the mapped range")
    return np.interp(weight, table[:, 0], table[:, 1])


def to_weight(table, h):
    if not table[0, 1] < h < table[-1, 1]:
        raise BenchError(f"h = {h} is outside the weight map")
    return float(np.interp(h, table[:, 1], table[:, 0]))


def within_map(maps, *runs):
    """True where every weight of the runs lies inside its tap's weight map."""
    return all(maps[tap][0, 0] <= np.min(run[key]) and np.max(run[key]) <= maps[tap][-1, 0]
               for run in runs for tap, key in ((0, "w0"), (1, "w1")))


def npn_nodes(env):
    """Collector, base and emitter vectors of every npn13G2 under the lane instance xl."""
    text = env["SIGNOFF_NETLIST"]
    cells = {}
    for path in (Path(text), ROOT / "spice" / "aegeq_lane.spice"):
        body = path.read_text()
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", body):
            name = match.group(1).lower()
            ports = match.group(2).split()
            lines = [line.split(";")[0].split() for line in match.group(3).splitlines()
                     if line.strip().lower().startswith("x")]
            cells.setdefault(name, (ports, lines))
    found = []

    def walk(cell, prefix, nets):
        ports, lines = cells[cell]
        for words in lines:
            words = [word for word in words if "=" not in word]
            instance, model, nodes = words[0].lower(), words[-1].lower(), words[1:-1]
            resolved = [nets.get(node, f"{prefix}.{node}" if node != "0" else "0") for node in nodes]
            if model == "npn13g2":
                found.append((f"{prefix}.{instance}", resolved[0], resolved[1], resolved[2]))
            elif model in cells:
                walk(model, f"{prefix}.{instance}", dict(zip(cells[model][0], resolved)))

    lane_ports = cells["aegeq_lane"][0]
    if len(lane_ports) != len(LANE_NETS):
        raise BenchError(f"aegeq_lane has {len(lane_ports)} ports, the bench wires {len(LANE_NETS)}")
    walk("aegeq_lane", "xl", dict(zip(lane_ports, LANE_NETS)))
    if len(found) < 20:
        raise BenchError(f"only {len(found)} npn13G2 found in the lane")
    return found


# Regressors at the gradient multipliers' quad bases
REGRESSORS = ["xl.xgrad0.a_p", "xl.xgrad0.a_n", "xl.xgrad1.a_p", "xl.xgrad1.a_n"]


def transient(env, name, itune, wpre, data, stop, monitor=True):
    """A lane run with the control logic. With monitor, every npn13G2's terminals and the supply
    currents are saved too, and their extremes and means echoed; the pre-run needs neither."""
    lines = lane_lines(env, itune, wpre) + source_lines(env, data)
    npns = npn_nodes(env) if monitor else []
    nodes = sorted({node for _, *terminals in npns for node in terminals if node != "0"})
    save = ["out_p", "out_n", "en1", "xl.w0_p", "xl.w0_n", "xl.w1_p", "xl.w1_n", "xl.x0_p", "xl.x0_n",
            "xl.x1_p", "xl.x1_n", "xl.e_p", "xl.e_n", *REGRESSORS, *nodes]
    if monitor:
        save += ["vsup#branch", "vdigsup#branch"]
    control = [f"save {' '.join(dict.fromkeys(save))}",
               f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name}_wave v(out_p)-v(out_n) v(xl.w0_p)-v(xl.w0_n) v(xl.w1_p)-v(xl.w1_n) "
               f"v(xl.x0_p)-v(xl.x0_n) v(xl.e_p)-v(xl.e_n) v(en1) v(xl.x1_p)-v(xl.x1_n) "
               f"v({REGRESSORS[0]})-v({REGRESSORS[1]}) v({REGRESSORS[2]})-v({REGRESSORS[3]})"]
    if monitor:
        control += ["let vce_hi = -10", "let vce_lo = 10", "let vcb_lo = 10"]
    for device, collector, base, emitter in npns:
        vce = f"v({collector})" + (f"-v({emitter})" if emitter != "0" else "")
        vcb = f"v({collector})" + (f"-v({base})" if base != "0" else "")
        control += [f"let vq = {vce}", "let top = vecmax(vq)", "let bottom = vecmin(vq)",
                    f"let vr = {vcb}", "let reverse = vecmin(vr)",
                    "if top > vce_hi", "  let vce_hi = top", "end",
                    "if bottom < vce_lo", "  let vce_lo = bottom", "end",
                    "if reverse < vcb_lo", "  let vcb_lo = reverse", f"  set vcb_device = {device}", "end"]
    if monitor:
        control += ["echo vce_hi_v = $&vce_hi", "echo vce_lo_v = $&vce_lo", "echo vcb_lo_v = $&vcb_lo",
                    "echo lowest vcb in $vcb_device", "let pvdd = mean(-vsup#branch)", "let pvdig = mean(-vdigsup#branch)",
                    "echo ivdd_a = $&pvdd", "echo ivdig_a = $&pvdig"]
    text = klu_transient(env, name, lines, control)
    time_points, out, w0, w1, x0, err, en1, x1, r0, r1 = read_columns(env["folder"] / f"{name}_wave", 10)
    return text, {"t": time_points, "y": out / 2, "w0": w0, "w1": w1, "x0": x0 / 2, "x1": x1 / 2, "e": err,
                  "r0": r0 / 2, "r1": r1 / 2, "en1": en1}


def release_time(wave, vdig):
    en1 = wave["en1"]
    falls = np.nonzero((en1[:-1] >= vdig / 2) & (en1[1:] < vdig / 2))[0]
    if len(falls) != 1:
        raise BenchError(f"en1 fell {len(falls)} times")
    return float(wave["t"][falls[0]])


def symbol_start(wave, vdig):
    """Symbol 1 begins at the first symbol boundary after the preset switches have opened."""
    start = np.ceil((release_time(wave, vdig) + RELEASE_DELAY) / T - 1e-6) * T
    if start > LATEST_START:
        raise BenchError(f"the release came late: symbol 1 would start at {start * 1e9:.2f} ns")
    return float(start)


def window_mean(wave, key, start, first, last):
    start, stop = start + (first - 1) * T, start + last * T
    mask = (wave["t"] >= start) & (wave["t"] < stop)
    if np.count_nonzero(mask) < 10:
        raise BenchError("too few points in the averaging window")
    return float(np.mean(wave[key][mask]))


def presets(wcm, weights):
    return [wcm + weights[0] / 2, wcm - weights[0] / 2, wcm + weights[1] / 2, wcm - weights[1] / 2]


def noise(env, itune, wcm, weights):
    lines = lane_lines(env, itune, presets(wcm, weights), en_dc=(1, 1)) + [
        "vsp sp 0 dc {hlevel} ac 1", "vsn sn 0 {hlevel}", "rsp sp in_p 50", "rsn sn in_n 50"]
    control = [SHUNT, "noise v(out_p,out_n) vsp dec 10 1e7 2e10", "setplot noise2", "echo onoise_v = $&onoise_total"]
    text = run_deck(env, "noise", lines, control)
    return echoed(text, "onoise_v") / 2  # single-ended equivalent, as y is


def timing(run, start, maps):
    """Group delays of e's linear part and of both regressors, fitted on the EVM run's waveforms.

    e's linear part reaches e at the tap multipliers' and adder's delay plus the error core's.
    The error core is fitted over symbols 1 to 100, while the weights still carry e well away from
    zero; near convergence e is a small remainder that one cubic and one pole describe poorly.
    The sum and the regressors are fitted over symbols 201 to 300, where the weights hold still.
    Both taps reach the sum through one cell, a tap multiplier into the adder, so the sum is
    fitted as one source, x0 + rho x1. rho is the taps' gain ratio on their own data: h1 / h0
    from the weight map at the run's weights, over the delay cell's gain fitted from x0 to x1.
    A free fit of both taps traded tap 1's delay against its gain where h1 is near zero (ss_hot),
    because x1 is a filtered copy of x0.
    Each regressor is timed from the delay line output of its own tap (x0 for tap 0, x1 for
    tap 1), so a positive skew means that it reaches its quad late. A quad's regressor is its own
    tap less CROSS times the other's, two cells down the line, so it is fitted against the same
    mix of x0 and x1.
    """
    def part(first, last):
        window = (run["t"] >= start + (first - 1) * T) & (run["t"] < start + last * T)
        return {key: run[key][window] for key in ("t", "x0", "x1", "y", "e", "r0", "r1", "w0", "w1")}

    early, late = part(1, 100), part(SYMBOLS - 99, SYMBOLS)
    error = fit_error_timing(early["t"], early["y"], early["e"], max_residual=FIT_RESIDUAL)
    cell = fit_delay(late["t"], late["x0"], late["x1"], max_residual=FIT_RESIDUAL)
    h0, h1 = (float(np.mean(to_h(maps[tap], late[key]))) for tap, key in ((0, "w0"), (1, "w1")))
    rho = h1 / h0 / cell.g
    forward = fit_delay(late["t"], late["x0"] + rho * late["x1"], late["y"], max_residual=FIT_RESIDUAL)
    path = forward.group_delay + error.t1 + error.tau
    regressors = [fit_delay(late["t"], late[own] - CROSS * late[other], late[target], max_residual=FIT_RESIDUAL)
                  for own, other, target in (("x0", "x1", "r0"), ("x1", "x0", "r1"))]
    skews = [fit.group_delay - path for fit in regressors]
    return path, skews, max(fit.residual for fit in [cell, forward, error, *regressors])


def step_overshoot(run, start, table, preset, final):
    """Largest excursion of h0 past its converged value, as a share of the step from its preset."""
    span = (run["t"] >= start) & (run["t"] < start + SYMBOLS * T)
    h0 = to_h(table, run["w0"][span])
    beyond = (h0 - final) * np.sign(final - preset)
    return 100 * max(float(np.max(beyond)), 0.0) / abs(final - preset)


def movement(run, start, key, table, scale):
    """RMS movement of a weight over symbols 201 to 300, as a share of scale."""
    span = (run["t"] >= start + SETTLE_SYMBOL * T) & (run["t"] < start + SYMBOLS * T)
    return 100 * float(np.std(to_h(table, run[key][span]))) / abs(scale)


def release_step(env, itune, wcm, weights):
    """Weight step at the release of en1 with the input held at its DC level, so nothing adapts.

    The preset is the longer RELEASE_PRESET_CYCLES, so the weights have settled on their presets
    before en1 falls. The step is the change of either weight from its mean over the last 0.5 ns
    before the fall to its mean over RELEASE_SETTLED after en2's fall at the pin, one clock later,
    once both switch transients are over. The glitch is the largest excursion in between.
    Returns (step, glitch) in percent of full scale.
    """
    lines = lane_lines(env, itune, presets(wcm, weights), ctrl="ctrl_release.vvp") + dc_source_lines(env)
    stop = RELEASE_PRESET_CYCLES * CLOCK
    control = ["save en1 xl.w0_p xl.w0_n xl.w1_p xl.w1_n", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata release_wave v(xl.w0_p)-v(xl.w0_n) v(xl.w1_p)-v(xl.w1_n) v(en1)"]
    klu_transient(env, "release", lines, control)
    time_points, w0, w1, en1 = read_columns(env["folder"] / "release_wave", 4)
    falls = np.nonzero((en1[:-1] >= env["vdig"] / 2) & (en1[1:] < env["vdig"] / 2))[0]
    if len(falls) != 1:
        raise BenchError(f"en1 fell {len(falls)} times in the release run")
    moment = time_points[falls[0]]
    first, last = (moment + CLOCK + edge for edge in RELEASE_SETTLED)
    if last > time_points[-1]:
        raise BenchError("the release run ended before the settled window")
    ahead = (time_points >= moment - 0.5e-9) & (time_points < moment)
    settled = (time_points >= first) & (time_points < last)
    between = (time_points >= moment) & (time_points < first)
    steps, glitches = [], []
    for weight in (w0, w1):
        before = float(np.mean(weight[ahead]))
        steps.append(abs(float(np.mean(weight[settled])) - before))
        glitches.append(float(np.max(np.abs(weight[between] - before))))
    return 100 * max(steps) / WEIGHT_FULL_SCALE, 100 * max(glitches) / WEIGHT_FULL_SCALE


def held_run(env, itune, wcm, weights, data):
    """The lane at its converged weights with data running, held for about HOLD_SYMBOLS mid-run.

    The hold pin rises at symbol HOLD_FROM and falls HOLD_SYMBOLS later; freeze follows it through
    the controller's synchroniser. Returns (moved, step) in percent of full scale: the largest
    change of either weight from HOLD_SETTLED after freeze rises to the moment it falls, and the
    change across the release, from the last 0.5 ns held to HOLD_SETTLED after freeze falls.
    """
    rise = LATEST_START + HOLD_FROM * T
    fall = rise + HOLD_SYMBOLS * T
    stop = fall + 3 * CLOCK + HOLD_SETTLED[1] + 1e-9
    lines = lane_lines(env, itune, presets(wcm, weights), hold=[(rise, 1), (fall, 0)]) + source_lines(env, data)
    control = ["save freeze xl.w0_p xl.w0_n xl.w1_p xl.w1_n", f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata held_wave v(xl.w0_p)-v(xl.w0_n) v(xl.w1_p)-v(xl.w1_n) v(freeze)"]
    klu_transient(env, "held", lines, control)
    time_points, w0, w1, freeze = read_columns(env["folder"] / "held_wave", 4)
    level = env["vdig"] / 2
    rises = np.nonzero((freeze[:-1] < level) & (freeze[1:] >= level))[0]
    falls = np.nonzero((freeze[:-1] >= level) & (freeze[1:] < level))[0]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise BenchError(f"freeze rose {len(rises)} and fell {len(falls)} times in the held run")
    held_from, held_to = time_points[rises[0]] + HOLD_SETTLED[0], time_points[falls[0]]
    first, last = (held_to + edge for edge in HOLD_SETTLED)
    if last > time_points[-1]:
        raise BenchError("the held run ended before the settled window")
    held = (time_points >= held_from) & (time_points <= held_to)
    ahead = (time_points >= held_to - 0.5e-9) & (time_points < held_to)
    settled = (time_points >= first) & (time_points < last)
    moved, steps = [], []
    for weight in (w0, w1):
        span = weight[held]
        moved.append(float(np.max(np.abs(span - span[0]))))
        steps.append(abs(float(np.mean(weight[settled])) - float(np.mean(weight[ahead]))))
    return 100 * max(moved) / WEIGHT_FULL_SCALE, 100 * max(steps) / WEIGHT_FULL_SCALE


def compile_ctrl(env):
    for image, cycles in (("ctrl.vvp", PRESET_CYCLES), ("ctrl_release.vvp", RELEASE_PRESET_CYCLES)):
        result = subprocess.run(["iverilog", "-g2012", f"-Paegeq_ctrl.PRESET_CYCLES={cycles}", "-o",
                                 str(env["folder"] / image), str(ROOT / "rtl" / "aegeq_ctrl.sv")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("iverilog failed: " + result.stderr)


def main():
    # The model's modules import this one, so they are imported here rather than at the top.
    import fit as model_fit
    import lane_model
    env = environment()
    compile_ctrl(env)
    itune = trim(env)
    wcm, correction = operating_point(env, itune)
    maps = weight_map(env, itune, wcm, correction)
    # A mismatch sample is judged on the lane's own figures. The model, the release step and the
    # held run are compared and shown at the nominal corners, so a sample leaves them out.
    nominal = env["sample"] == 0

    prerun_symbols = PRERUN_PERIODS * PERIOD
    data = prbs7(int(round(LATEST_START / T)) + prerun_symbols + MARGIN + 1)

    # PRE-RUN, WITH THE MODEL'S BLOCK FITS BESIDE IT
    # It only finds the converged weights, so it starts at h0 = 1; h1 still finds its own value.
    # The weights jitter with the PRBS7 period, so they are averaged over whole periods.
    start_weights = [to_weight(maps[0], 1.0), to_weight(maps[1], 0.0)]
    with ThreadPoolExecutor(max_workers=1) as single, ThreadPoolExecutor(max_workers=2) as pair:
        prerunning = single.submit(transient, env, "prerun", itune, presets(wcm, start_weights), data,
                                   LATEST_START + (prerun_symbols + MARGIN) * T, monitor=False)
        fitting = dict(env, cpu=0.0, lock=threading.Lock())
        params = model_fit.fit_all(fitting, itune, wcm, maps, pair) if nominal else None
        _, pre = prerunning.result()
    env["cpu"] += fitting["cpu"]
    start = symbol_start(pre, env["vdig"])
    sent = data[int(round(start / T)):]
    periods = [[window_mean(pre, key, start, first, first + PERIOD - 1) for key in ("w0", "w1")]
               for first in (prerun_symbols - 2 * PERIOD + 1, prerun_symbols - PERIOD + 1)]
    converged = periods[-1]
    phase, lag, pre_evm = best_phase(pre["t"], pre["y"], sent, start, T, A, prerun_symbols - PERIOD + 1,
                                     prerun_symbols)

    # EVM RUN FROM HALF THE CONVERGED WEIGHTS, WITH THE RELEASE, NOISE AND HELD RUNS BESIDE IT
    # They need only the pre-run's result, so they run side by side, one ngspice each. The held run
    # shows the hold with data running at tt alone, because the hold bench covers the integrator's
    # hold at every corner and under mismatch.
    half = [weight / 2 for weight in converged]
    with ThreadPoolExecutor(max_workers=4) as pool:
        running = pool.submit(transient, env, "evmrun", itune, presets(wcm, half), data,
                              LATEST_START + (SYMBOLS + MARGIN) * T)
        releasing = pool.submit(release_step, env, itune, wcm, half) if nominal else None
        noisy = pool.submit(noise, env, itune, wcm, converged)
        holding = pool.submit(held_run, env, itune, wcm, converged, data) if nominal and env["corner"] == "tt" else None
        text, run = running.result()
        step, glitch = releasing.result() if releasing else (None, None)
        noise_rms = noisy.result()
        held = holding.result() if holding else None
    if abs(symbol_start(run, env["vdig"]) - start) > T / 2:
        raise BenchError("the two runs released at different symbols")
    raw_evm = evm(run["t"], run["y"], sent, start, T, phase, A, SYMBOLS - 99, SYMBOLS, lag)
    offset = static_offset(run["t"], run["y"], sent, start, T, phase, A, SYMBOLS - 99, SYMBOLS, lag)

    # WEIGHT FIGURES
    # A mismatch sample whose weights have walked out of the weight map still has its EVM, which
    # its rows judge. Its figures in h are left out, and it prints weights_in_map = 0.
    mapped = within_map(maps, pre, run)
    if not (mapped or env["sample"]):
        raise BenchError("a weight lies outside the mapped range")
    if mapped:
        (h0, h1), before = ([float(to_h(maps[tap], weights[tap])) for tap in (0, 1)] for weights in periods[::-1])
        drift = max(abs(now - then) for now, then in zip((h0, h1), before))
        settle = []
        for key, table, final in (("w0", maps[0], h0), ("w1", maps[1], h1)):
            at = window_mean(run, key, start, SETTLE_SYMBOL - 5, SETTLE_SYMBOL + 5)
            settle.append(abs(float(to_h(table, at)) - final))
        path, skews, residual = timing(run, start, maps)
    power = env["vdd"] * echoed(text, "ivdd_a") + env["vdig"] * echoed(text, "ivdig_a")
    model = compare_model(env, lane_model, params, pre, start, sent, data, start_weights, half, noise_rms, raw_evm,
                          fitting["cpu"]) if nominal else None

    print(f"itune_ua = {itune * 1e6:.2f}")
    print(f"wcm_v = {wcm:.4f}")
    print(f"offset_correction_v = {correction:.4f}")
    print(f"w0_v = {converged[0]:.4f}")
    print(f"w1_v = {converged[1]:.4f}")
    print(f"weights_in_map = {int(mapped)}")
    if mapped:
        print(f"h0 = {h0:.4f}")
        print(f"h1 = {h1:.4f}")
        print(f"h1_over_h0 = {h1 / h0:.4f}")
        print(f"prerun_drift_pct = {100 * drift / abs(h0):.3f}")
    print(f"prerun_evm_pct = {100 * pre_evm:.3f}")
    print(f"phase_ps = {phase * 1e12:.1f}")
    print(f"lag_symbols = {lag}")
    print(f"noise_uv = {noise_rms * 1e6:.1f}")
    print(f"evm_raw_pct = {100 * raw_evm:.3f}")
    print(f"evm_pct = {100 * with_noise(raw_evm, noise_rms, A):.3f}")
    print(f"xeq_offset_mv = {1000 * offset:.3f}")
    if mapped:
        print(f"settle_pct = {100 * max(settle) / abs(h0):.3f}")
        print(f"w0_move_pct = {movement(run, start, 'w0', maps[0], h0):.3f}")
        print(f"w1_move_pct = {movement(run, start, 'w1', maps[1], h0):.3f}")
        print(f"overshoot_pct = {step_overshoot(run, start, maps[0], h0 / 2, h0):.2f}")
    if step is not None:
        print(f"release_step_pct = {step:.3f}")
        print(f"release_glitch_pct = {glitch:.3f}")
    if mapped:
        print(f"path_delay_ps = {path * 1e12:.2f}")
        print(f"regressor0_skew_ps = {skews[0] * 1e12:.2f}")
        print(f"regressor1_skew_ps = {skews[1] * 1e12:.2f}")
        print(f"timing_fit_residual_pct = {100 * residual:.1f}")
    print(f"vce_max_v = {echoed(text, 'vce_hi_v'):.4f}")
    print(f"vce_min_v = {echoed(text, 'vce_lo_v'):.4f}")
    print(f"vcb_min_v = {echoed(text, 'vcb_lo_v'):.4f}")
    print(f"power_mw = {power * 1e3:.2f}")
    if model:
        for name, value in model.items():
            print(f"{name} = {value}")
    if held:
        print(f"held_move_pct = {held[0]:.4f}")
        print(f"held_release_pct = {held[1]:.4f}")
    print(f"cpu_s = {env['cpu']:.1f}")
    np.savez(env["folder"] / "lane_waves.npz", t=run["t"], y=run["y"], w0=run["w0"], w1=run["w1"], sent=sent,
             start=start, period=T, phase=phase, lag=lag, pre_w0=pre["w0"], pre_w1=pre["w1"], pre_t=pre["t"],
             h_table0=maps[0], h_table1=maps[1])


def compare_model(env, lane_model, params, pre, start, sent, data, start_weights, half, noise_rms, raw_evm, fit_cpu):
    """The model on the same stimulus and presets; its preset opens with the transistors' switches
    and its phase comes from its own pre-run. Returns its printed figures."""
    prerun_symbols = PRERUN_PERIODS * PERIOD
    lane_model.compile_model(env["folder"])
    opened = release_time(pre, env["vdig"]) + RELEASE_DELAY
    model_cpu = [0.0]
    with ThreadPoolExecutor(max_workers=2) as pool:
        model_pre = pool.submit(lane_model.run, env["folder"], "model_prerun", params, start_weights, data,
                                LATEST_START + (prerun_symbols + MARGIN) * T, opened, cpu=model_cpu)
        model_evm_run = pool.submit(lane_model.run, env["folder"], "model_evmrun", params, half, data,
                                    LATEST_START + (SYMBOLS + MARGIN) * T, opened, cpu=model_cpu)
        model_pre, model_evm_run = model_pre.result(), model_evm_run.result()
    env["cpu"] += model_cpu[0]
    model_phase, model_lag, _ = best_phase(model_pre["t"], model_pre["y"], sent, start, T, A,
                                           prerun_symbols - PERIOD + 1, prerun_symbols)
    model_h = lane_model.converged_h(params, model_pre, start, prerun_symbols - PERIOD + 1, prerun_symbols)
    model_raw = evm(model_evm_run["t"], model_evm_run["y"], sent, start, T, model_phase, A, SYMBOLS - 99, SYMBOLS,
                    model_lag)
    # The model is silent, so it takes the transistors' .noise estimate in quadrature as the lane's EVM does
    model_evm = with_noise(model_raw, noise_rms, A)
    return {"model_evm_raw_pct": f"{100 * model_raw:.3f}", "model_evm_pct": f"{100 * model_evm:.3f}",
            "model_gap_pts": f"{100 * abs(model_evm - with_noise(raw_evm, noise_rms, A)):.3f}",
            "model_h1_over_h0": f"{model_h[1] / model_h[0]:.4f}", "model_fit_cpu_s": f"{fit_cpu:.1f}",
            "model_run_cpu_s": f"{model_cpu[0]:.1f}"}


if __name__ == "__main__":
    try:
        main()
    except ngspice_run.RunError as error:
        sys.exit(f"lane bench: {error}")
