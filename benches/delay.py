"""Trim search and group delay of aegeq_delay, loaded as delay A in the lane."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.group_delay import (band_stats, group_delay, multitone_delay, read_transient, read_wrdata,  # noqa: E402
                                 schroeder_phases, tone_grid)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
ITUNE_MIN = 50e-6      # itune pin range, as stated in the delay cell
ITUNE_MAX = 400e-6
TARGET = 50e-12
TOLERANCE = 0.2e-12
MAX_STEPS = 10
FMIN, FMAX = 0.1e9, 5e9
SWING = 0.13           # 1.3 A single-ended at the cell input

# MULTI-TONE TRANSIENT
# The npn13G2 thermal network has a time constant near 5 ns, and ngspice's AC analysis gives its
# small-signal effect with the wrong sign, so the reported delay comes from a transient. Tones sit
# every 50 MHz, the window holds one period of the lowest, and the tones ramp in over RAMP and then
# settle for three thermal time constants before it.
SPACING = 50e6
RAMP = 5e-9
SETTLE = 20e-9
WINDOW = 20e-9
STEP = 2e-12
TONE = 0.4e-3          # each tone at the open-circuit source, single-ended
TRAN_TOLERANCE = 1e-12
MAX_TRAN = 3


class BenchError(ngspice_run.RunError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def cell_includes(netlist):
    """Include the neighbouring cells that the signoff netlist does not define."""
    text = Path(netlist).read_text().lower()
    lines = []
    for cell in ["aegeq_delay", "aegeq_bias", "aegeq_input", "aegeq_tapmul", "aegeq_adder", "aegeq_gradmul"]:
        if re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.M):
            continue
        path = ROOT / "spice" / f"{cell}.spice"
        if not path.exists():
            raise BenchError(f"{cell} is neither in the netlist nor in spice/")
        lines.append(f".include {path}")
    return lines


def ac_source():
    return ["vsp sp 0 dc {hlevel} ac 0.5", "vsn sn 0 dc {hlevel} ac 0.5 180"]


def multitone_source():
    """Both source sides as sums of sines in opposite phase, ramped in by a raised cosine."""
    freq = tone_grid(SPACING, FMAX)
    phases = schroeder_phases(freq.size)
    terms = [f"sin({2 * np.pi * f:.10e}*time{phase:+.6f})" for f, phase in zip(freq, phases)]
    body = "\n+ + ".join(" + ".join(terms[k:k + 4]) for k in range(0, len(terms), 4))
    envelope = f"0.5*(1-cos({np.pi / RAMP:.6e}*min(time,{RAMP:.3e})))"
    lines = [f".param tone = {TONE:.4e}"]
    for side, sign in [("p", "+"), ("n", "-")]:
        lines += [f"bs{side} s{side} 0 v = {{hlevel}} {sign} {{tone}}*{envelope}*(", f"+ {body})"]
    return lines, freq


def circuit(env, itune, source):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += cell_includes(env["SIGNOFF_NETLIST"])
    lines += [
        f".param hlevel = {vdd - 0.2:.4f}",
        f"vsup vdd 0 {vdd}",
        f"vcell vdd_cell 0 {vdd}",
        "",
        "* PIN CURRENTS",
        "iiref iref 0 100u",
        f"iitune itune 0 {itune:.6e}",
        "xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias",
        "",
        "* 50 OHM SOURCE AND INPUT STAGE",
        *source,
        "rsp sp in_p 50",
        "rsn sn in_n 50",
        "xin in_p in_n x0_p x0_n nb vdd 0 aegeq_input",
        "",
        "* TAP MULTIPLIERS AND ADDER, WEIGHTS AT THEIR COMMON MODE",
        "xtm0 x0_p x0_n wcm wcm o_p o_n nb pb vdd 0 aegeq_tapmul",
        "xtm1 x1_p x1_n wcm wcm o_p o_n nb pb vdd 0 aegeq_tapmul",
        "xadd o_p o_n y_p y_n nb vdd 0 aegeq_adder",
        "",
        "* CELL UNDER TEST AND ITS LOADS",
        "xdut x0_p x0_n x1_p x1_n x1f_p x1f_n ntune nb vdd_cell 0 aegeq_delay",
        "xnext x1_p x1_n x2_p x2_n x2f_p x2f_n ntune nb vdd 0 aegeq_delay",
        "xcf_p x1f_p 0 cparasitic c=10f",
        "xcf_n x1f_n 0 cparasitic c=10f",
        "xc2_p x2_p 0 cparasitic c=30f",
        "xc2_n x2_n 0 cparasitic c=30f",
        "",
        "* GRADIENT MULTIPLIER 0, ERROR INPUT AT ITS QUIESCENT LEVEL, OUTPUTS ON THEIR OWN LOADS",
        "* Both regressor inputs on the cell, as the own and the other tap's branch load a lane cell",
        "xgm0 wcm wcm x1_p x1_n x1_p x1_n g0_p g0_n nb pb vdd 0 aegeq_gradmul",
    ]
    return lines


def run_deck(env, name, lines, control):
    return ngspice_run.run(env["SIGNOFF_DIR"], f"aegeq_delay bench, {name}", lines, control,
                           ngspice_run.FAILURE + "|stepping failed")


def measure_ac(env, itune, tag):
    """Group delay from x0 to x1 at one itune, with the cell's supply current from the operating point."""
    folder = Path(env["SIGNOFF_DIR"])
    data = folder / f"{tag}.txt"
    control = [
        "op",
        "let icell = -i(vcell)",
        "echo icell_a = $&icell",
        "ac lin 103 0.05e9 5.15e9",
        "let h = (v(x1_p) - v(x1_n)) / (v(x0_p) - v(x0_n))",
        f"wrdata {data} h",
    ]
    if data.exists():
        data.unlink()
    text, cpu = run_deck(env, tag, circuit(env, itune, ac_source()), control)
    match = re.search(r"icell_a = (\S+)", text)
    if not match:
        raise BenchError(f"{tag}: no supply current in the log")
    freq, response = read_wrdata(data)
    delay = group_delay(freq, response)
    mean, ripple = band_stats(freq, delay, FMIN, FMAX)
    low = int(np.argmin(np.abs(freq - FMIN)))
    gain_db = 20 * np.log10(abs(response[low]))
    return {"mean": mean, "ripple": ripple, "gain_db": gain_db, "icell": float(match.group(1)), "cpu": cpu}


def measure_tran(env, itune, tag):
    """Group delay from x0 to x1 at one itune, from the tones' phases in a transient."""
    folder = Path(env["SIGNOFF_DIR"])
    data = folder / f"{tag}.txt"
    source, freq = multitone_source()
    stop = SETTLE + WINDOW
    control = [
        "save x0_p x0_n x1_p x1_n",
        f"tran {STEP:.3e} {stop:.4e} {SETTLE - 10 * STEP:.4e} {STEP:.3e}",
        "let vin = v(x0_p) - v(x0_n)",
        "let vout = v(x1_p) - v(x1_n)",
        f"wrdata {data} vin vout",
    ]
    if data.exists():
        data.unlink()
    _, cpu = run_deck(env, tag, circuit(env, itune, source), control)
    time, (vin, vout) = read_transient(data, 2)
    tones, transfer, delay = multitone_delay(time, vin, vout, freq, SETTLE, WINDOW, STEP)
    mean, ripple = band_stats(tones, delay, FMIN, FMAX)
    return {"mean": mean, "ripple": ripple, "freq": tones, "delay": delay, "transfer": transfer, "cpu": cpu}


def npn_terminals(netlist):
    """Collector, base and emitter nets of every npn13G2 in aegeq_delay, as seen from the bench."""
    ports = ["a_p", "a_n", "x_p", "x_n", "xf_p", "xf_n", "ntune", "nb", "vdd", "vss"]
    nets = ["x0_p", "x0_n", "x1_p", "x1_n", "x1f_p", "x1f_n", "ntune", "nb", "vdd_cell", "0"]
    outer = dict(zip(ports, nets))
    text = Path(netlist).read_text()
    body = re.search(r"^\s*\.subckt\s+aegeq_delay\b.*?^\s*\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BenchError("aegeq_delay not found in the netlist")
    devices = []
    for line in body.group(0).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5].lower() == "npn13g2":
            devices.append([outer.get(node.lower(), f"xdut.{node.lower()}") for node in fields[1:4]])
    if not devices:
        raise BenchError("no npn13G2 found in aegeq_delay")
    return devices


def measure_dc(env, itune, devices, hlevel):
    """Transfer from x0 to x1 over the input swing, with every npn's VCE and VCB at each point."""
    nodes = sorted({node for device in devices for node in device if node != "0"})
    control = ["let k = 0", "while k < 17", "let vd = -0.32 + 0.04 * k",
               f"alter vsp dc = {hlevel} + vd", f"alter vsn dc = {hlevel} - vd", "op",
               "echo pt " + " ".join(f"$&v({node})" for node in ["x0_p", "x0_n", "x1_p", "x1_n"] + nodes),
               "let k = k + 1", "end"]
    text, cpu = run_deck(env, "dc_sweep", circuit(env, itune, ac_source()), control)
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("pt ")]
    if len(rows) != 17:
        raise BenchError(f"dc sweep returned {len(rows)} of 17 points")
    names = ["x0_p", "x0_n", "x1_p", "x1_n"] + nodes
    table = [dict(zip(names, map(float, row)), **{"0": 0.0}) for row in rows]

    vin = np.array([row["x0_p"] - row["x0_n"] for row in table])
    vout = np.array([row["x1_p"] - row["x1_n"] for row in table])
    inside = np.abs(vin) <= 2 * SWING + 1e-3
    if np.count_nonzero(inside) < 5 or np.max(np.abs(vin)) < 2 * SWING:
        raise BenchError("dc sweep does not cover the input swing")
    small = np.argsort(np.abs(vin))[:3]
    slope = np.polyfit(vin[small], vout[small], 1)[0]
    worst = np.max(np.abs(vout[inside] - slope * vin[inside]))
    linearity = 100 * worst / (slope * 2 * SWING)

    swing = [row for row, keep in zip(table, inside) if keep]
    vce = [row[c] - row[e] for row in swing for c, b, e in devices]
    vcb = [row[c] - row[b] for row in swing for c, b, e in devices]
    return {"lin_err_pct": linearity, "vce_max": max(vce), "vcb_min": min(vcb), "cpu": cpu}


def ac_search(env, target, results):
    """Secant steps on itune by AC, bracketed inside the pin range, for a mean delay of target.

    Every itune tried is added to results, and one already there is not simulated again.
    """
    cpu = 0.0

    def evaluate(itune):
        nonlocal cpu
        if itune not in results:
            results[itune] = measure_ac(env, itune, f"ac_{len(results):02d}")
            cpu += results[itune]["cpu"]
        return results[itune]["mean"] - target

    low, high = ITUNE_MIN, ITUNE_MAX
    error_low, error_high = evaluate(low), evaluate(high)
    if error_low <= 0 <= error_high:
        for _ in range(MAX_STEPS):
            # Secant guess, pulled back to the middle third so the bracket keeps shrinking
            guess = low - error_low * (high - low) / (error_high - error_low)
            guess = min(max(guess, low + (high - low) / 6), high - (high - low) / 6)
            error = evaluate(guess)
            if abs(error) < TOLERANCE:
                break
            if error < 0:
                low, error_low = guess, error
            else:
                high, error_high = guess, error

    best = min(results, key=lambda itune: abs(results[itune]["mean"] - target))
    return best, cpu


def search(env):
    """Trim itune for a mean delay of 50 ps, steered by AC and judged by the multi-tone transient.

    When the transient mean misses 50 ps by more than TRAN_TOLERANCE, the AC target moves by the
    miss and the search runs again, at most MAX_TRAN transients in all. Returns a dict with the chosen
    itune, whether it meets the target, the CPU seconds spent, the AC figures at every itune tried
    and the transient at the chosen itune.
    """
    results = {}
    target = TARGET
    cpu = 0.0
    transients = {}
    for count in range(MAX_TRAN):
        itune, spent = ac_search(env, target, results)
        cpu += spent
        if itune not in transients:
            transients[itune] = measure_tran(env, itune, f"tran_{count}")
            cpu += transients[itune]["cpu"]
        miss = transients[itune]["mean"] - TARGET
        if abs(miss) <= TRAN_TOLERANCE:
            break
        target -= miss

    best = min(transients, key=lambda itune: abs(transients[itune]["mean"] - TARGET))
    return {"itune": best, "found": abs(transients[best]["mean"] - TARGET) <= TRAN_TOLERANCE, "cpu": cpu,
            "results": results, "tran": transients[best]}


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    devices = npn_terminals(env["SIGNOFF_NETLIST"])

    found = search(env)
    best, results, tran = found["itune"], found["results"], found["tran"]
    ac = results[best]
    dc = measure_dc(env, best, devices, vdd - 0.2)
    cpu = found["cpu"] + dc["cpu"]

    # Delay figures are from the transient. The AC ripple is printed beside it for comparison, and
    # the tune range is from AC, where the thermal error moves the mean by well under 1 ps.
    if not found["found"]:
        print(f"note: no itune in {ITUNE_MIN * 1e6:.0f} to {ITUNE_MAX * 1e6:.0f} uA reaches 50 ps; closest figures follow")
    print(f"gd_mean_ps = {tran['mean'] * 1e12:.3f}")
    print(f"gd_ripple_ps = {tran['ripple'] * 1e12:.3f}")
    print(f"gd_ripple_ac_ps = {ac['ripple'] * 1e12:.3f}")
    print(f"gd_mean_ac_ps = {ac['mean'] * 1e12:.3f}")
    low = int(np.argmin(np.abs(tran["freq"] - FMIN)))
    print(f"gd_low_ps = {tran['delay'][low] * 1e12:.3f}")
    print(f"gd_high_ps = {tran['delay'][-1] * 1e12:.3f}")
    print(f"itune_ua = {best * 1e6:.2f}")
    print(f"gd_tune_min_ps = {results[ITUNE_MIN]['mean'] * 1e12:.3f}")
    print(f"gd_tune_max_ps = {results[ITUNE_MAX]['mean'] * 1e12:.3f}")
    print(f"gain_db = {20 * np.log10(abs(tran['transfer'][low])):.3f}")
    print(f"lin_err_pct = {dc['lin_err_pct']:.3f}")
    print(f"icell_ma = {ac['icell'] * 1e3:.3f}")
    print(f"vce_max_v = {dc['vce_max']:.3f}")
    print(f"vcb_min_v = {dc['vcb_min']:.3f}")
    print(f"cpu_s = {cpu:.2f}")
    np.savez(Path(env["SIGNOFF_DIR"]) / "group_delay.npz", freq=tran["freq"], delay=tran["delay"], itune=best)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.RunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
