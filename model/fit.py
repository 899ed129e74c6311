"""Block simulations of the lane and the model parameters fitted from them."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
from measure.evm import prbs7  # noqa: E402
from measure.skew import fit_delay  # noqa: E402
from measure.transfer import line_fit, read_columns  # noqa: E402

OPEN_SYMBOLS = 60        # open-loop lane transient, PRBS7 through the channel
OPEN_SKIP = 1e-9         # start of the open-loop fits, past the rest before the first symbol
OPEN_WEIGHTS = (0.5, 0.0)  # line, taps and regressors, with the taps well short of their limit
SWEEP = 0.16             # input of the lane's DC sweep, single-ended, at h0 = 1
ERROR_SPAN = 1.4         # the error core's cubic is fitted for |x_eq| up to this many A
ERROR_GRID = 0.5e-12     # time step of the error core's timing fit
ERROR_DELAYS = (-50e-12, 150e-12)  # range of the linear part's delay in that fit
ERROR_SKEW = 40e-12      # range of the cubic's delay against the linear part's
ERROR_POLES = (0.0, 200e-12)       # range of its common pole
ERROR_STEPS = (10e-12, 1e-12, 10e-12)  # coarse steps of delay, skew and pole
ERROR_SETTLE = 0.8e-9    # left out of that fit at the record's start, while the pole settles
ERROR_REACH = 0.4        # least peak x_eq of the open-loop record, as a share of the core's amplitude
DELAY_POLES = 3          # poles that stand for one fitted delay
GRAD_EDGE = 20e-12
GRAD_SYMBOLS = 100       # gradient transient, e as PRBS7 levels
GRAD_RELEASE = 1e-9      # en1 falls here in the gradient transient, en2 one clock later
GRAD_FIT_START = 6e-9     # past both level shifters after en2 falls
SOURCE_R = 160           # delay cell output resistance, as the drift bench drives the regressors
ERROR_R = 50             # error core follower output resistance
CORRECTION_SPAN = 0.04   # held offset correction, swept over +-this many volts
CORRECTION_STEP = 0.02
LOOP_DECADES = (2, 8)    # AC run of the offset loop, 1e2 to 1e8 Hz
LOOP_MARGIN = (60, 120)  # phase margin, degrees, inside which the loop is taken as an integrator
LOOP_MIN_GAIN = 10       # loop gain at the lowest frequency, below which it is no integrator


# Every block boundary of the lane, differential
BOUNDARIES = ["v(in_p)-v(in_n)", "v(xl.x0_p)-v(xl.x0_n)", "v(xl.x1_p)-v(xl.x1_n)", "v(xl.x2_p)-v(xl.x2_n)",
              "v(xl.x3_p)-v(xl.x3_n)", "v(out_p)-v(out_n)", "v(xl.e_p)-v(xl.e_n)",
              f"v({lane.REGRESSORS[0]})-v({lane.REGRESSORS[1]})", f"v({lane.REGRESSORS[2]})-v({lane.REGRESSORS[3]})"]


class FitError(lane.BenchError):
    pass


def poles(delay, tau, count=DELAY_POLES):
    """Pole time constants for a fitted delay and pole: count equal poles for the delay, then tau.

    A fitted delay below zero is folded into the pole, which keeps the group delay; a group delay
    below zero has no pole chain and fails.
    """
    if not (np.isfinite(delay) and np.isfinite(tau)) or tau < 0:
        raise FitError(f"a fitted delay of {delay} s with a pole of {tau} s is not a timing")
    if delay >= 0:
        return [delay / count] * count + [tau]
    if delay + tau < 0:
        raise FitError(f"a fitted group delay of {1e12 * (delay + tau):.1f} ps is negative")
    return [0.0] * count + [delay + tau]


def shared_poles(delays, tau, count=DELAY_POLES):
    """Pole chains for several fitted delays ahead of one common pole. A delay below zero moves
    time from the common pole into every chain, which keeps each path's group delay."""
    early = min(0.0, *delays)
    if not all(np.isfinite(delay) for delay in delays) or tau + early < 0:
        raise FitError(f"fitted delays of {[1e12 * delay for delay in delays]} ps with a {1e12 * tau:.1f} ps pole "
                       "have no pole chain")
    return [[(delay - early) / count] * count for delay in delays], tau + early


def checked(name, function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except ValueError as error:
        raise FitError(f"{name} fit: {error}") from None


# BLOCK SIMULATIONS

def open_loop(env, itune, wcm, maps, name="open"):
    """Lane transient with both weights forced on their presets, saving every block boundary."""
    weights = [lane.to_weight(maps[0], OPEN_WEIGHTS[0]), lane.to_weight(maps[1], OPEN_WEIGHTS[1])]
    data = prbs7(OPEN_SYMBOLS)
    stop = (OPEN_SYMBOLS + 1) * lane.T
    lines = lane.lane_lines(env, itune, lane.presets(wcm, weights), en_dc=(1, 1)) + lane.source_lines(env, data)
    vectors = BOUNDARIES
    save = ["in_p", "in_n", "out_p", "out_n", "xl.x0_p", "xl.x0_n", "xl.x1_p", "xl.x1_n", "xl.x2_p", "xl.x2_n",
            "xl.x3_p", "xl.x3_n", "xl.e_p", "xl.e_n", *lane.REGRESSORS]
    # Without KLU, which lost this deck's operating point at ff_cold
    control = [lane.SHUNT, f"save {' '.join(save)}", f"tran {lane.STEP:.3e} {stop:.4e} 0 {lane.STEP:.3e}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_wave {' '.join(vectors)}"]
    lane.run_deck(env, name, lines, control)
    columns = checked("open-loop record", read_columns, env["folder"] / f"{name}_wave", 10)
    keys = ["t", "pin", "x0", "x1", "x2", "x3", "y", "e", "q0", "q1"]
    wave = dict(zip(keys, columns))
    for key in keys[1:]:
        if key != "e":
            wave[key] = wave[key] / 2
    return wave, weights


def dc_sweep(env, itune, wcm, maps, name="sweep"):
    """DC transfer of every block at h0 = 1, h1 = 0, the input swept over +-SWEEP.

    The adder's offset loop is held at no correction, which is where it rests at the nominal
    corners that the model is fitted at.
    """
    weights = [lane.to_weight(maps[0], 1.0), lane.to_weight(maps[1], 0.0)]
    lines = lane.lane_lines(env, itune, lane.presets(wcm, weights), en_dc=(1, 1), offset_hold=0.0) + [
        "vx x 0 0", "bsp sp 0 v = hlevel + v(x)", "bsn sn 0 v = hlevel - v(x)", "rsp sp in_p 50", "rsn sn in_n 50"]
    vectors = BOUNDARIES + ["(v(xl.e_p)+v(xl.e_n))/2", "(v(xl.x2_p)+v(xl.x2_n))/2"]
    control = [lane.SHUNT, f"dc vx {-SWEEP} {SWEEP + 1e-6} 0.005", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name} {' '.join(vectors)}"]
    lane.run_deck(env, name, lines, control)
    columns = checked("DC sweep", read_columns, env["folder"] / name, 12)
    keys = ["s", "pin", "x0", "x1", "x2", "x3", "y", "e", "q0", "q1", "e_cm", "x_cm"]
    sweep = dict(zip(keys, columns))
    for key in ("pin", "x0", "x1", "x2", "x3", "y", "q0", "q1"):
        sweep[key] = sweep[key] / 2
    if sweep["pin"].size != int(round(2 * SWEEP / 0.005)) + 1:
        raise FitError(f"the DC sweep holds {sweep['pin'].size} points")
    return sweep


def offset_gain(env, itune, wcm, maps, name="offset_gain"):
    """x_eq against the adder's held offset correction, input at rest, at the DC sweep's weights."""
    weights = [lane.to_weight(maps[0], 1.0), lane.to_weight(maps[1], 0.0)]
    lines = lane.lane_lines(env, itune, lane.presets(wcm, weights), en_dc=(1, 1), offset_hold=0.0)
    lines += lane.dc_source_lines(env)
    control = [lane.SHUNT, f"dc voffset_hold {-CORRECTION_SPAN} {CORRECTION_SPAN + 1e-6} {CORRECTION_STEP}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name} v(out_p)-v(out_n)"]
    lane.run_deck(env, name, lines, control)
    correction, differential = checked("offset correction sweep", read_columns, env["folder"] / name, 2)
    points = int(round(2 * CORRECTION_SPAN / CORRECTION_STEP)) + 1
    if correction.size != points:
        raise FitError(f"the offset correction sweep holds {correction.size} points, not {points}")
    return {"correction": correction, "differential": differential}


def offset_loop(env, itune, wcm, maps, name="offset_loop"):
    """Loop gain of the adder's offset loop in the lane, by Blackman's impedance ratio at oc.

    The second AC run puts 1 F on both follower outputs, which stills the OTA's inputs without
    moving the operating point, as the offset bench does.
    """
    weights = [lane.to_weight(maps[0], 1.0), lane.to_weight(maps[1], 0.0)]
    lines = lane.lane_lines(env, itune, lane.presets(wcm, weights), en_dc=(1, 1)) + lane.dc_source_lines(env) + [
        "iinj 0 xl.xadd.oc dc 0 ac 1", "ckill_p xl.xadd.fo_p 0 1e-18", "ckill_n xl.xadd.fo_n 0 1e-18"]
    sweep = f"ac dec 20 1e{LOOP_DECADES[0]} 1e{LOOP_DECADES[1]}"
    impedance = ["let z_re = real(v(xl.xadd.oc))", "let z_im = imag(v(xl.xadd.oc))"]
    control = [lane.SHUNT, "save xl.xadd.oc", "set wr_singlescale", "set wr_vecnames",
               sweep, *impedance, f"wrdata {name}_closed z_re z_im",
               "alter ckill_p c = 1", "alter ckill_n c = 1",
               sweep, *impedance, f"wrdata {name}_open z_re z_im"]
    lane.run_deck(env, name, lines, control)
    frequency, closed_re, closed_im = checked("offset loop", read_columns, env["folder"] / f"{name}_closed", 3)
    again, open_re, open_im = checked("offset loop", read_columns, env["folder"] / f"{name}_open", 3)
    points = 20 * (LOOP_DECADES[1] - LOOP_DECADES[0]) + 1
    if frequency.size != points or again.size != points or not np.allclose(frequency, again):
        raise FitError(f"the offset loop's AC runs hold {frequency.size} and {again.size} points, not {points}")
    closed = closed_re + 1j * closed_im
    if np.any(closed == 0):
        raise FitError("the impedance at oc is zero in the offset loop's first AC run")
    return {"f": frequency, "loop": (open_re + 1j * open_im) / closed - 1}


def gradient_lines(env, clamped, x_cm):
    """Tap 0's gradient multiplier and integrator from the bias block, driven through the
    output resistances of the error core and the delay cells. Clamped, the weights are held at
    the weight common mode by sources whose currents are the integrator's output; otherwise the
    integrator integrates from its preset after release."""
    vdd, vdig = env["vdd"], env["vdig"]
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f"vsup vdd 0 {vdd}",
        f"vdigsup vdig 0 {vdig}",
        "iiref iref 0 100u",
        "iitune itune 0 200u",
        "xbias iref itune nb pb ntune wcm vdd 0 aegeq_bias",
        f"rep es_p e_p {ERROR_R}",
        f"ren es_n e_n {ERROR_R}",
        f"rrp rs_p r_p {SOURCE_R}",
        f"rrn rs_n r_n {SOURCE_R}",
        f"rxp rxs_p rx_p {SOURCE_R}",
        f"rxn rxs_n rx_n {SOURCE_R}",
        "xgrad e_p e_n r_p r_n rx_p rx_n g_p g_n nb pb vdd 0 aegeq_gradmul",
        "",
        "* WEIGHT LOAD: A TAP MULTIPLIER'S WEIGHT PAIR, DATA AT REST",
        "* Its gates are most of the weight node's capacitance.",
        f"vtx tx_s 0 {x_cm:.6f}",
        f"rtxp tx_s tx_p {SOURCE_R}",
        f"rtxn tx_s tx_n {SOURCE_R}",
        "xtap tx_p tx_n w_p w_n to_p to_n nb pb vdd 0 aegeq_tapmul",
        "rtop vdd to_p 200",
        "rton vdd to_n 200",
    ]
    if clamped:
        lines += ["xint g_p g_n w_p w_n wcm wcm 0 0 freeze wcm nb pb vdd vdig 0 aegeq_integ", "rfreeze freeze 0 1k",
                  "bwp wps 0 v = v(wcm) + v(wd) / 2", "bwn wns 0 v = v(wcm) - v(wd) / 2",
                  "vwp w_p wps 0", "vwn w_n wns 0"]
    else:
        lines += ["xint g_p g_n w_p w_n wcm wcm en1 en2 freeze wcm nb pb vdd vdig 0 aegeq_integ", "rfreeze freeze 0 1k",
                  "rdrv1 en1s en1 1k", "rdrv2 en2s en2 1k"]
    return lines


def gradient_dc(env, levels, name="gradient_dc"):
    """Gradient and integrator current at DC over e, the regressor and the held weight.

    One sweep walks every point from the last, as the weight map does.
    """
    e_cm, x_cm, e_span, r_span = levels
    points = [(0.0, 0.0, 0.0, 0.0)]
    points += [(e_span * k / 5, r_span, 0.0, 0.0) for k in range(-5, 6)]
    points += [(e_span, r_span * k / 5, 0.0, 0.0) for k in range(-5, 6)]
    points += [(e_span, 0.0, r_span * k / 5, 0.0) for k in range(-5, 6)]
    points += [(0.0, 0.0, 0.0, 0.3 * k / 2) for k in range(-2, 3)]

    def pwl(column):
        return "pwl(v(s), " + ", ".join(f"{index},{point[column]:.6f}" for index, point in enumerate(points)) + ")"

    lines = gradient_lines(env, True, x_cm) + [
        "vs s 0 0", f"bed ed 0 v = {pwl(0)}", f"brd rd 0 v = {pwl(1)}", f"bxd xd 0 v = {pwl(2)}",
        f"bwd wd 0 v = {pwl(3)}",
        f"bep es_p 0 v = {e_cm:.6f} + v(ed) / 2", f"ben es_n 0 v = {e_cm:.6f} - v(ed) / 2",
        f"brp rs_p 0 v = {x_cm:.6f} + v(rd) / 2", f"brn rs_n 0 v = {x_cm:.6f} - v(rd) / 2",
        f"bxp rxs_p 0 v = {x_cm:.6f} + v(xd) / 2", f"bxn rxs_n 0 v = {x_cm:.6f} - v(xd) / 2"]
    # 10 Gohm on every node, not the lane's 1 Tohm: with 1 Tohm the first point stalled on the
    # bandgap core's npn13G2 at ff_hot.
    control = ["option rshunt=1e10", f"dc vs 0 {len(points) - 1} 1", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {name} v(e_p)-v(e_n) v(xgrad.a_p)-v(xgrad.a_n) v(g_p)-v(g_n) v(wd) "
               "i(vwp)-i(vwn) v(r_p)-v(r_n) v(rx_p)-v(rx_n)"]
    lane.run_deck(env, name, lines, control)
    _, error, quad, gradient, weight, current, own, other = checked("gradient DC", read_columns,
                                                                    env["folder"] / name, 8)
    if error.size != len(points):
        raise FitError(f"the gradient sweep holds {error.size} points, not {len(points)}")
    # A holding source's current is the OTA's output current into its weight node
    return {"e": error, "q": quad / 2, "g": gradient, "w": weight, "i": current / 2, "own": own / 2,
            "other": other / 2}


def gradient_tran(env, levels, name="gradient_tran"):
    """Integrator released from its preset with e stepping through PRBS7 levels and the regressor
    held at its full span."""
    e_cm, x_cm, e_span, r_span = levels
    data = prbs7(GRAD_SYMBOLS, state=0x35)
    points = ["+ 0 0"]
    for index, symbol in enumerate(data):
        level = 0.5 * e_span * symbol * (1 + 0.5 * (index % 3 == 0))
        boundary = GRAD_RELEASE + index * lane.T
        points.append(f"+ {boundary + GRAD_EDGE:.6e} {level:.6e}")
        points.append(f"+ {boundary + lane.T:.6e} {level:.6e}")
    stop = GRAD_RELEASE + GRAD_SYMBOLS * lane.T
    vdig = env["vdig"]
    lines = gradient_lines(env, False, x_cm) + [
        "ved ed 0 pwl(", *points, "+ )",
        f"bep es_p 0 v = {e_cm:.6f} + v(ed) / 2", f"ben es_n 0 v = {e_cm:.6f} - v(ed) / 2",
        f"vrp rs_p 0 {x_cm + r_span / 2:.6f}", f"vrn rs_n 0 {x_cm - r_span / 2:.6f}",
        f"vxp rxs_p 0 {x_cm:.6f}", f"vxn rxs_n 0 {x_cm:.6f}",
        f"ven1 en1s 0 pwl(0 {vdig} {GRAD_RELEASE:.4e} {vdig} {GRAD_RELEASE + 50e-12:.4e} 0)",
        f"ven2 en2s 0 pwl(0 {vdig} {GRAD_RELEASE + lane.CLOCK:.4e} {vdig} {GRAD_RELEASE + lane.CLOCK + 50e-12:.4e} 0)"]
    # Without KLU, which lost this deck's operating point at ss_hot
    control = [lane.SHUNT, f"tran {lane.STEP:.3e} {stop:.4e} 0 {lane.STEP:.3e}", "set wr_singlescale",
               "set wr_vecnames", f"wrdata {name} v(e_p)-v(e_n) v(g_p)-v(g_n) v(w_p)-v(w_n)"]
    lane.run_deck(env, name, lines, control)
    time_points, error, gradient, weight = checked("gradient transient", read_columns, env["folder"] / name, 4)
    return {"t": time_points, "e": error, "g": gradient, "w": weight}


# FITS

def weight_polynomial(table, scale):
    """Cubic h(w) through a weight map, h divided by scale (the gain ahead of the tap's input)."""
    coefficients = np.polyfit(table[:, 0], table[:, 1] / scale, 3)
    residual = np.max(np.abs(np.polyval(coefficients, table[:, 0]) - table[:, 1] / scale))
    span = np.ptp(table[:, 1] / scale)
    if not residual < 0.05 * span:
        raise FitError(f"the weight map leaves {100 * residual / span:.1f}% of its span against a cubic")
    return [float(value) for value in coefficients[::-1]]


def limit_fit(x, y, slope):
    """L of y = slope L tanh(x / L), by a search over L; returns (L, residual as a share of y's span)."""
    best = None
    for limit in np.geomspace(0.02, 20, 400):
        residual = float(np.sqrt(np.mean((y - slope * limit * np.tanh(x / limit)) ** 2)))
        if best is None or residual < best[1]:
            best = (float(limit), residual)
    if best[0] in (0.02, 20.0):
        raise FitError("a compression limit ends at the edge of its range")
    return best[0], best[1] / float(np.ptp(y))


def product_fit(error, quad, gradient):
    """gradient = k Le tanh(e / Le) Lq tanh(q / Lq) + c, by a grid of both limits."""
    best = None
    spans = (float(np.max(np.abs(error))), float(np.max(np.abs(quad))))
    for error_limit in np.geomspace(0.3 * spans[0], 30 * spans[0], 60):
        for quad_limit in np.geomspace(0.3 * spans[1], 30 * spans[1], 60):
            column = error_limit * np.tanh(error / error_limit) * quad_limit * np.tanh(quad / quad_limit)
            basis = np.stack([column, np.ones_like(column)], axis=1)
            coefficients, *_ = np.linalg.lstsq(basis, gradient, rcond=None)
            residual = float(np.sqrt(np.mean((basis @ coefficients - gradient) ** 2)))
            if best is None or residual < best[0]:
                best = (residual, float(error_limit), float(quad_limit), float(coefficients[0]), float(coefficients[1]))
    residual, error_limit, quad_limit, gain, offset = best
    share = residual / float(np.ptp(gradient))
    if share > 0.05:
        raise FitError(f"the gradient product leaves {100 * share:.1f}% of its span")
    return {"error_limit": error_limit, "quad_limit": quad_limit, "gain": gain, "offset": offset, "residual": share}


def one_pole(signal, tau):
    """signal on the timing fit's grid through a unit pole, held at its first value before it."""
    if tau == 0:
        return signal
    alpha = np.exp(-ERROR_GRID / tau)
    length = min(int(np.ceil(12 * tau / ERROR_GRID)) + 1, signal.size)
    kernel = alpha ** np.arange(length)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(length, signal[0]), signal])
    size = padded.size + length
    smooth = np.fft.irfft(np.fft.rfft(padded, size) * np.fft.rfft(kernel, size), size)
    return smooth[length:length + signal.size]


def error_timing(time, y, e, a, b, max_residual):
    """e = g P[a y(t - t1) - b y(t - t2)^3] + c with the DC shape a, b held; returns t1, t2, tau
    (P's time constant), g, c and the residual as a share of e's rms.

    The fit's error is a narrow valley along t2 = t1, a few ps wide, while the delay and the pole
    trade against each other over tens of ps. So the coarse search steps the skew t2 - t1 finely
    and the delay and pole coarsely, and a fine search on the record's own grid follows.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (y, e)]
    if any(column.shape != time.shape for column in columns) or time.size < 64 or np.any(np.diff(time) <= 0):
        raise FitError("the error core's record needs a rising time scale and equal columns")
    if not all(np.all(np.isfinite(column)) for column in [time, *columns]) or not (a > 0 and b > 0):
        raise FitError("the error core's record or its DC shape is not finite and positive")
    grid = np.arange(time[0], time[-1], ERROR_GRID)
    level = np.interp(grid, time, columns[0])
    lead = int(round(ERROR_SETTLE / ERROR_GRID))
    tail = int(round((ERROR_SKEW - ERROR_DELAYS[0]) / ERROR_GRID)) + 1
    if grid.size - lead - tail < 1000:
        raise FitError(f"the error core's record of {1e9 * (time[-1] - time[0]):.2f} ns is too short")
    target = np.interp(grid, time, columns[1])[lead:grid.size - tail]
    target = target - target.mean()
    spread = float(np.dot(target, target))
    if spread == 0:
        raise FitError("e does not move")
    filtered = {}

    def part(signal, delay):
        shift = int(round(delay / ERROR_GRID))
        return signal[lead - shift:grid.size - tail - shift]

    def column(t1, t2, tau):
        if tau not in filtered:
            filtered[tau] = (one_pole(a * level, tau), one_pole(b * level**3, tau))
        linear, cubic = filtered[tau]
        return part(linear, t1) - part(cubic, t2)

    def cost(t1, t2, tau):
        trial = column(t1, t2, tau)
        trial = trial - trial.mean()
        power = float(np.dot(trial, trial))
        if power == 0:
            return spread, 0.0
        projection = float(np.dot(trial, target))
        if projection <= 0:
            return spread, 0.0
        return spread - projection**2 / power, projection / power

    def inside(t1, skew, tau):
        return (ERROR_DELAYS[0] <= t1 <= ERROR_DELAYS[1] and abs(skew) <= ERROR_SKEW
                and ERROR_POLES[0] <= tau <= ERROR_POLES[1])

    def search(trials):
        found = [(cost(t1, t1 + skew, tau)[0], t1, skew, tau) for t1, skew, tau in trials if inside(t1, skew, tau)]
        return min(found)[1:]

    delay_step, skew_step, pole_step = ERROR_STEPS
    ranges = [np.arange(ERROR_DELAYS[0], ERROR_DELAYS[1] + 1e-15, delay_step),
              np.arange(-ERROR_SKEW, ERROR_SKEW + 1e-15, skew_step),
              np.arange(ERROR_POLES[0], ERROR_POLES[1] + 1e-15, pole_step)]
    best = search((t1, skew, tau) for tau in ranges[2] for t1 in ranges[0] for skew in ranges[1])
    steps = np.arange(-10, 11) * ERROR_GRID
    skews = np.arange(-4, 5) * ERROR_GRID
    for _ in range(20):
        t1, skew, tau = best
        fine = search((t1 + dt, skew + ds, tau + dp) for dp in steps for dt in steps for ds in skews)
        if np.allclose(fine, best, rtol=0, atol=ERROR_GRID / 4):
            break
        best = fine
    else:
        raise FitError("the error core's fine timing search does not settle")
    t1, skew, tau = (float(value) for value in best)
    t2 = t1 + skew
    left, gain = cost(t1, t2, tau)
    if not gain > 0:
        raise FitError("e falls as x_eq rises through zero in the error core's record")
    # Half a grid step of margin, because the grid's own end points carry rounding
    margin = ERROR_GRID / 2
    if not (ERROR_DELAYS[0] + margin < t1 < ERROR_DELAYS[1] - margin and abs(skew) < ERROR_SKEW - margin
            and tau < ERROR_POLES[1] - margin):
        raise FitError(f"the error core's timing ends at the edge of its range (t1 {1e12 * t1:.1f} ps, "
                       f"t2 {1e12 * t2:.1f} ps, pole {1e12 * tau:.1f} ps)")
    share = float(np.sqrt(left / spread))
    if not share <= max_residual:
        raise FitError(f"the error core's timing fit leaves {100 * share:.1f}% of e")
    settled = np.interp(grid, time, columns[1])[lead:grid.size - tail]
    offset = float(np.mean(settled - gain * column(t1, t2, tau)))
    return {"t1": t1, "t2": t2, "tau": tau, "gain": float(gain), "c": offset, "residual": share}


def correction_gain(correction, differential):
    """k, single-ended x_eq volts taken off per volt of offset correction, from the differential
    x_eq of a held-correction sweep; returns (k, largest residual as a share of the span)."""
    slope, intercept = checked("offset correction", line_fit, correction, np.asarray(differential) / 2)
    k = -slope
    if not np.isfinite(k) or k <= 0:
        raise FitError(f"x_eq moves by {slope:.4f} V per volt of correction, so the offset loop would not null it")
    residual = np.asarray(differential) / 2 - (slope * np.asarray(correction) + intercept)
    share = float(np.max(np.abs(residual))) / (k * float(np.ptp(correction)))
    if not share < 0.05:
        raise FitError(f"the held correction leaves {100 * share:.1f}% of its span against a line")
    return float(k), share


def loop_crossing(frequency, loop):
    """Unity-gain frequency in Hz, phase margin in degrees and lowest-frequency gain in dB of a
    loop gain that must fall through 1 exactly once, as an integrator's does."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise FitError("the loop gain needs at least three points on a rising frequency scale")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise FitError("the loop gain holds a zero or a non-finite value")
    log_gain = np.log(np.abs(loop))
    crossings = np.nonzero(np.diff(np.sign(log_gain)) != 0)[0]
    if crossings.size != 1 or log_gain[0] < np.log(LOOP_MIN_GAIN):
        raise FitError(f"the loop gain crosses 1 {crossings.size} times from {np.abs(loop[0]):.2f} at "
                       f"{frequency[0]:.3g} Hz")
    index = crossings[0]
    fraction = log_gain[index] / (log_gain[index] - log_gain[index + 1])
    log_frequency = np.log(frequency)
    ugf = float(np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margin = 180 + float(phase[index] + fraction * (phase[index + 1] - phase[index]))
    if not LOOP_MARGIN[0] < margin < LOOP_MARGIN[1]:
        raise FitError(f"the loop's phase margin of {margin:.1f} degrees is no integrator's")
    return ugf, margin, float(20 * np.log10(np.abs(loop[0])))


def offset_fit(held, loop):
    """The adder's offset loop as the model takes it: k, and the rate that gives the lane's
    unity-gain angular frequency as rate times k."""
    k, share = correction_gain(held["correction"], held["differential"])
    ugf, margin, low_gain = loop_crossing(loop["f"], loop["loop"])
    return {"k": k, "rate": 2 * np.pi * ugf / k, "ugf": ugf, "phase_margin": margin, "loop_gain_db": low_gain,
            "k_residual": share}


def fit_blocks(open_wave, open_weights, error_wave, sweep, grad_dc, grad_tran, maps, held, loop):
    """Every model parameter from the block simulations; any fit that fails raises FitError."""
    params = {}
    residual = lane.FIT_RESIDUAL
    window = open_wave["t"] >= OPEN_SKIP
    run = {key: value[window] for key, value in open_wave.items()}
    window = error_wave["t"] >= OPEN_SKIP
    error_run = {key: error_wave[key][window] for key in ("t", "y", "e")}

    # DC GAINS
    small = np.abs(sweep["pin"]) <= 0.02
    gain_in = line_fit(sweep["pin"][small], sweep["x0"][small])[0]
    gains = [line_fit(sweep[a][small], sweep[b][small])[0] for a, b in (("x0", "x1"), ("x1", "x2"), ("x2", "x3"))]
    if gain_in <= 0 or min(gains) <= 0:
        raise FitError("a DC gain of the line is not positive")

    # INPUT AND DELAY LINE
    # Gains at the operating amplitude, as fitted on the transient
    fit = checked("input", fit_delay, run["t"], run["pin"], run["x0"], max_residual=residual)
    params["input"] = {"gain": fit.g, "taus": poles(fit.td, fit.tau), "group_delay": fit.group_delay,
                       "dc_gain": gain_in}
    for name, (a, b), gain in zip(("cell_a", "cell_b", "cell_c"), (("x0", "x1"), ("x1", "x2"), ("x2", "x3")), gains):
        fit = checked(name, fit_delay, run["t"], run[a], run[b], max_residual=residual)
        params[name] = {"gain": fit.g, "taus": poles(fit.td, fit.tau), "group_delay": fit.group_delay,
                        "dc_gain": gain}

    # TAPS AND ADDER
    slope = line_fit(sweep["x0"][small], sweep["y"][small])[0]
    core = np.abs(sweep["x0"]) <= 1.5 * lane.A * gain_in
    limit, share = limit_fit(sweep["x0"][core], sweep["y"][core] - np.interp(0, sweep["x0"], sweep["y"]), slope)
    params["tap_limit"] = limit
    params["tap0"] = weight_polynomial(maps[0], gain_in)
    params["tap1"] = weight_polynomial(maps[1], gain_in * gains[0])
    params["tap_scale"] = [gain_in, gain_in * gains[0]]
    fit = checked("forward", fit_delay, run["t"], run["x0"], run["y"], max_residual=residual)
    params["adder"] = {"taus": poles(fit.td, fit.tau), "group_delay": fit.group_delay}

    params["adder"].update(offset_fit(held, loop))
    params["tap_offset"] = float(np.interp(0, sweep["pin"], sweep["y"]))

    # The DC weight map sets h(w), and the open-loop run sets the gain at the operating amplitude and
    # rate, which came out 15% under the map's at tt and sets the loop gain.
    weight = open_weights[0]
    h_open = sum(value * weight**power for power, value in enumerate(params["tap0"]))
    compressed = limit * np.tanh(run["x0"] / limit)
    effective = float(np.dot(compressed, run["x0"]) / np.dot(run["x0"], run["x0"]))
    params["tap_dynamic"] = fit.g / (h_open * effective)
    if not 0.5 < params["tap_dynamic"] < 1.5:
        raise FitError(f"the forward gain is {params['tap_dynamic']:.2f} times the weight map's")

    # ERROR CORE
    span = np.abs(sweep["y"]) <= ERROR_SPAN * lane.A
    basis = np.stack([sweep["y"][span], -sweep["y"][span] ** 3, np.ones(np.count_nonzero(span))], axis=1)
    (a, b, c), *_ = np.linalg.lstsq(basis, sweep["e"][span], rcond=None)
    left = float(np.sqrt(np.mean((basis @ np.array([a, b, c]) - sweep["e"][span]) ** 2)))
    if not (a > 0 and b > 0) or left > 0.1 * np.ptp(sweep["e"][span]):
        raise FitError(f"the error core's cubic fit gives a = {a}, b = {b}, residual {left}")
    amplitude = float(np.sqrt(a / b))
    reach = float(np.max(np.abs(error_run["y"])))
    if not reach > ERROR_REACH * amplitude:
        raise FitError(f"x_eq reaches {1e3 * reach:.1f} mV in the error core's record, short of its "
                       f"{1e3 * amplitude:.1f} mV amplitude")
    timing = error_timing(error_run["t"], error_run["y"], error_run["e"], a, b, residual)
    dynamic = timing["gain"]
    if not 0.5 < dynamic < 1.5:
        raise FitError(f"the error core's gain in the transient is {dynamic:.2f} times its DC gain")
    (linear, cubic), tau = shared_poles([timing["t1"], timing["t2"]], timing["tau"])
    params["error"] = {"a": float(a), "b": float(b), "c": float(c), "amplitude": amplitude,
                       "dynamic": dynamic,
                       "lin": linear, "cub": cubic, "tau": tau, "t1": timing["t1"], "t2": timing["t2"],
                       "timing_tau": timing["tau"], "timing_residual": timing["residual"]}

    # REGRESSOR NETWORKS
    # The two branches meet at the quad, so both inputs share one delay and pole. Their gains come
    # from the gradient deck, where the two inputs move apart; in the lane x3 follows x2 and a
    # free fit of both trades one branch's gain against its delay.
    basis = np.stack([grad_dc["own"], grad_dc["other"], np.ones_like(grad_dc["own"])], axis=1)
    (own_gain, other_gain, _), *_ = np.linalg.lstsq(basis, grad_dc["q"], rcond=None)
    if not own_gain > 0 > other_gain:
        raise FitError(f"regressor network gains {own_gain:.3f} and {other_gain:.3f} have the wrong signs")
    for tap, (own, other) in enumerate((("x2", "x3"), ("x3", "x2"))):
        mix = own_gain * run[own] + other_gain * run[other]
        fit = checked(f"regressor {tap}", fit_delay, run["t"], mix, run[f"q{tap}"], max_residual=residual)
        (chain,), tau = shared_poles([fit.td], fit.tau)
        params[f"regressor{tap}"] = {"own_gain": own_gain * fit.g, "other_gain": other_gain * fit.g,
                                     "own": chain, "tau": tau, "offset": fit.c,
                                     "group_delay": fit.group_delay, "fit_gain": fit.g, "residual": fit.residual}
        params[f"regressor{tap}"]["other"] = params[f"regressor{tap}"]["own"]

    # GRADIENT MULTIPLIER AND INTEGRATOR
    product = product_fit(grad_dc["e"], grad_dc["q"], grad_dc["g"])
    rest = grad_dc["w"] == 0
    basis = np.stack([grad_dc["g"][rest], np.ones(np.count_nonzero(rest))], axis=1)
    (transconductance, current0), *_ = np.linalg.lstsq(basis, grad_dc["i"][rest], rcond=None)
    weights = grad_dc["w"] != 0
    weights[0] = True
    leak_slope = line_fit(grad_dc["w"][weights], grad_dc["i"][weights] - transconductance * grad_dc["g"][weights])[0]
    tran = grad_tran["t"] >= GRAD_FIT_START
    node = checked("gradient node", fit_delay, grad_tran["t"][tran], grad_tran["e"][tran], grad_tran["g"][tran],
                   max_residual=residual)
    step = np.diff(grad_tran["t"])
    integral = np.concatenate([[0.0], np.cumsum(step * (grad_tran["g"][1:] + grad_tran["g"][:-1]) / 2)])
    ota = checked("integrator", fit_delay, grad_tran["t"][tran], integral[tran], grad_tran["w"][tran],
                  max_residual=residual)
    if not (ota.g > 0 and transconductance > 0):
        raise FitError(f"the integrator's rate ({ota.g:.3e}/s) or transconductance is not positive")
    capacitance = transconductance / ota.g
    (chain,), node_tau = shared_poles([node.td], node.tau)
    params["gradient"] = {**product, "error_delays": chain, "node_tau": node_tau, "node_delay": node.group_delay}
    params["integrator"] = {"rate": ota.g, "lag": poles(ota.td, ota.tau, count=1),
                            "offset": current0 / transconductance, "leak": max(-leak_slope / capacitance, 0.0),
                            "leak_slope": leak_slope, "capacitance": capacitance}
    return params


def fit_all(env, itune, wcm, maps, pool=None):
    """The block simulations, side by side when a pool is given, then the fits."""
    sweep = dc_sweep(env, itune, wcm, maps)
    levels = gradient_levels(sweep)
    jobs = [(open_loop, (env, itune, wcm, maps)), (gradient_dc, (env, levels)), (gradient_tran, (env, levels)),
            (offset_gain, (env, itune, wcm, maps)), (offset_loop, (env, itune, wcm, maps))]
    if pool is None:
        results = [job(*args) for job, args in jobs]
    else:
        results = [future.result() for future in [pool.submit(job, *args) for job, args in jobs]]
    (open_wave, open_weights), grad_dc, grad_tran, held, loop = results
    return fit_blocks(open_wave, open_weights, open_wave, sweep, grad_dc, grad_tran, maps, held, loop)


def gradient_levels(sweep):
    """Common modes and spans of e and of the regressor drive that the lane gives at 1.3 A."""
    inside = np.abs(sweep["y"]) <= 1.3 * lane.A
    e_span = float(np.max(np.abs(sweep["e"][inside] - np.interp(0, sweep["y"], sweep["e"]))))
    r_span = 2 * float(np.max(np.abs(sweep["x2"][inside])))
    middle = int(np.argmin(np.abs(sweep["pin"])))
    return float(sweep["e_cm"][middle]), float(sweep["x_cm"][middle]), e_span, r_span
