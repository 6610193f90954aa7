#!/usr/bin/env python3
"""Measurements of the shutcal benches, from what the decks write.

A deck writes plan.txt (its timing and levels, one 'key value ...' line each)
and wave.txt (ngspice wrdata with wr_singlescale and wr_vecnames: a header of
vector names, then one row a time point). This module turns them into the
figures the sign-off reads, printed as 'name = number'.

    python3 benches/shutcal_meas.py BENCH [DIR]     DIR defaults to $SIGNOFF_DIR
    BENCH: function, delay, energy, trim, noise, carry, history

Any missing file, missing vector, garbled line or undecided result raises, so
the bench fails instead of printing a stale or made-up figure.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

# the integration nodes, inside the core instance of the top
DIP, DIN = "v(x_dut.xco.dip)", "v(x_dut.xco.din)"


class MeasureError(Exception):
    """A bench's output cannot be turned into a figure."""


# control-script slips that ngspice reports and then runs on past
NGSPICE_SLIPS = re.compile(r"no such command available|is not available or has zero length")


def run_ngspice(deck, d, name, who):
    """Writes d/name.sp, runs it in d; a failed run stops the bench 'who'."""
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(d, name + ".log")
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", path], cwd=d, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = ("\nError" in text or text.startswith("Error") or NGSPICE_SLIPS.search(text))
    if r.returncode != 0 or bad:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"{who}: ngspice failed in {name} (see {log})")
    return text


def read_plan(path):
    """plan.txt -> {key: [float, ...]}; a line that does not parse raises."""
    if not os.path.isfile(path):
        raise MeasureError(f"no plan file {path}")
    plan = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            try:
                plan[words[0]] = [float(w) for w in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{n}: not 'key number ...': {line.strip()!r}")
            if not plan[words[0]]:
                raise MeasureError(f"{path}:{n}: key {words[0]} has no value")
    return plan


def plan_value(plan, key):
    if key not in plan:
        raise MeasureError(f"plan has no {key}")
    return plan[key][0]


def read_table(path):
    """A wrdata file with a header line of names -> (names, data rows)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no file {path}")
    with open(path) as f:
        names = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise MeasureError(f"{path}: garbled data: {e}")
    if not names or data.size == 0:
        raise MeasureError(f"{path}: empty")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return names, data


def read_wave(path, needed=()):
    """wave.txt -> {name: array}, the first column under 'time'."""
    names, data = read_table(path)
    wave = {n: data[:, i] for i, n in enumerate(names)}
    for n in needed:
        if n not in wave:
            raise MeasureError(f"{path}: no vector {n}")
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return wave


def value_at(wave, name, t):
    tt = wave["time"]
    if t < tt[0] or t > tt[-1]:
        raise MeasureError(f"{name} asked at {t:g} s, outside the run {tt[0]:g}..{tt[-1]:g}")
    return float(np.interp(t, tt, wave[name]))


def crossings(t, y, level, rising=True):
    """Times at which y crosses level upward (rising) or downward, interpolated."""
    s = np.asarray(y) - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def ready_cycles(wave, plan):
    """Clock edges from the reset release up to the edge that raised ready.

    Edges are the clock source's, at tclk0 + k*tper. None if ready never rose.
    """
    vdd = plan_value(plan, "vdd")
    tper, tclk0, trel = (plan_value(plan, k) for k in ("tper", "tclk0", "trel"))
    rises = crossings(wave["time"], wave["v(ready)"], vdd / 2, rising=True)
    rises = rises[rises > trel]
    if len(rises) == 0:
        return None
    t_ready = rises[0]
    k_first = math.floor((trel - tclk0) / tper) + 1      # first edge after release
    k_ready = math.floor((t_ready - tclk0) / tper)       # the edge that set ready
    return k_ready - k_first + 1


def code_at(wave, t, vdd, prefix="v(ta"):
    """Trim code from the seven logic-side bit nodes at time t."""
    code = 0
    for b in range(7):
        v = value_at(wave, f"{prefix}{b})", t)
        if vdd * 0.1 < v < vdd * 0.9:
            raise MeasureError(f"trim bit {b} undecided ({v:.3f} V) at {t:g} s")
        code |= (v > vdd / 2) << b
    return code


def judge_decisions(wave, plan):
    """Judge each test decision: the level of decision j is levels[j mod len].

    Decision j is made at edge k0 + j. q must lie within 10% of the right rail
    just before the next edge, and the flip-flop's Q half a cycle after that
    edge captured it (its clock-to-Q reaches 0.5 ns at 0.95 V).
    Returns a list of dicts with level, expected, q, qff and ok.
    """
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    k0, ndec = int(plan_value(plan, "k0")), int(plan_value(plan, "ndec"))
    levels = plan.get("levels")
    if not levels:
        raise MeasureError("plan has no levels")
    out = []
    for j in range(ndec):
        level = levels[j % len(levels)]
        if level == 0:
            raise MeasureError("a test level of 0 has no right answer")
        expected = 1 if level > 0 else 0
        te = tclk0 + (k0 + j) * tper
        q = value_at(wave, "v(q)", te + tper - 0.1e-9)
        qff = value_at(wave, "v(qff)", te + 1.5 * tper)

        def right(v):
            return v > 0.9 * vdd if expected else v < 0.1 * vdd
        out.append(dict(level=level, expected=expected, q=q, qff=qff,
                        ok=right(q) and right(qff)))
    return out


def function_figures(d):
    plan = read_plan(os.path.join(d, "plan.txt"))
    need = ["time", "v(q)", "v(qff)", "v(ready)"] + [f"v(ta{b})" for b in range(7)]
    wave = read_wave(os.path.join(d, "wave.txt"), need)
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    k0, ndec = int(plan_value(plan, "k0")), int(plan_value(plan, "ndec"))
    cycles = ready_cycles(wave, plan)
    lines = []
    if cycles is None:
        # never calibrated: every test decision counts as wrong
        lines.append("note: ready never rose; every decision counts as wrong")
        lines.append(f"wrong_decisions = {ndec}")
        return lines
    code = code_at(wave, tclk0 + k0 * tper, vdd)
    res = judge_decisions(wave, plan)
    wrong = sum(not r["ok"] for r in res)
    lines.append("decisions: " + " ".join(
        f"{r['level']*1e3:+g}mV:{'1' if r['q'] > vdd/2 else '0'}{'' if r['ok'] else '!'}"
        for r in res))
    lines.append(f"code = {code}")
    lines.append(f"ready_cycles = {cycles}")
    lines.append(f"wrong_decisions = {wrong}")
    return lines


FAIL_DELAY_NS = 1000.0      # printed when q does not follow its input: fails the row


def delay_of_cycle(wave, vdd, t_edge, tper, rising):
    """clk 50% (first rise after t_edge - tper/4) to q 50% in the expected direction.

    None when q does not cross within that cycle.
    """
    t = wave["time"]
    clk_up = crossings(t, wave["v(clk)"], vdd / 2, rising=True)
    clk_up = clk_up[(clk_up > t_edge - tper / 4) & (clk_up < t_edge + tper / 2)]
    if len(clk_up) == 0:
        raise MeasureError(f"no clock edge near {t_edge:g} s")
    tc = clk_up[0]
    qx = crossings(t, wave["v(q)"], vdd / 2, rising=rising)
    qx = qx[(qx > tc) & (qx < tc + tper)]
    return float(qx[0] - tc) if len(qx) else None


# decisions of the delay bench: -1, -1, +1, -1, +1, -1 mV about the trip point
DELAY_PATTERN = (0, 0, 1, 0, 1, 0)


def delay_figures(d):
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    codes = [int(c) for c in plan.get("codes", [])]
    if not codes:
        raise MeasureError("plan has no codes")
    lines, worst, failed = [], 0.0, False
    for c in codes:
        trip = plan.get(f"trip_c{c}")
        if not trip or len(trip) != 2:
            raise MeasureError(f"plan has no trip point for code {c}")
        if trip[1] != 1:
            lines.append(f"note: code {c}: the trip point lies outside the bisection bracket")
            failed = True
            continue
        wave = read_wave(os.path.join(d, f"delay_c{c}"), ["time", "v(clk)", "v(q)"])
        for k in range(2, len(DELAY_PATTERN)):
            rising = DELAY_PATTERN[k] == 1
            dly = delay_of_cycle(wave, vdd, tclk0 + k * tper, tper, rising)
            edge = "rise" if rising else "fall"
            if dly is None:
                lines.append(f"note: code {c} decision {k}: q did not {edge} at 1 mV overdrive")
                failed = True
                continue
            lines.append(f"code {c} decision {k} ({edge}): {dly*1e9:.4f} ns")
            worst = max(worst, dly * 1e9)
        lines.append(f"trip_c{c}_mv = {trip[0]*1e3:.4f}")
    lines.append(f"delay_ns = {FAIL_DELAY_NS if failed else round(worst, 4)}")
    return lines


def delay_curve_figures(d):
    """Worst clk-to-q delay at each overdrive of the delay_curve bench."""
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    overdrives = plan.get("overdrives")
    trip = plan.get("trip")
    if not overdrives:
        raise MeasureError("plan has no overdrives")
    if not trip or len(trip) != 2 or trip[1] != 1:
        raise MeasureError("no trip point inside the bisection bracket")
    lines = []
    for n, od in enumerate(overdrives):
        wave = read_wave(os.path.join(d, f"delay_od{n}"), ["time", "v(clk)", "v(q)"])
        worst = 0.0
        for k in range(2, len(DELAY_PATTERN)):
            dly = delay_of_cycle(wave, vdd, tclk0 + k * tper, tper, DELAY_PATTERN[k] == 1)
            if dly is None:
                raise MeasureError(f"q did not follow the input at {od*1e3:g} mV")
            worst = max(worst, dly)
        lines.append(f"delay_od{n}_ns = {worst*1e9:.4f}")
        lines.append(f"overdrive{n}_mv = {od*1e3:g}")
    return lines


FAIL_ENERGY_FJ = 1e6        # printed when q does not alternate: fails the row


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], the ends interpolated."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"integral over {t0:g}..{t1:g} s outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def energy_figures(d):
    """Energy per decision from the IP's supply current over `count` periods.

    The decisions counted alternate: decision k is above the trip point for
    odd k. Every counted decision must reach its rail, or the figure fails.
    """
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    first, count = int(plan_value(plan, "first")), int(plan_value(plan, "count"))
    trip = plan.get("trip")
    if not trip or len(trip) != 2:
        raise MeasureError("plan has no trip point")
    lines = []
    if trip[1] != 1:
        lines.append("note: the trip point lies outside the bisection bracket")
        lines.append(f"energy_fj = {FAIL_ENERGY_FJ:g}")
        return lines
    wave = read_wave(os.path.join(d, "energy"), ["time", "v(clk)", "v(q)", "i(v_vdd)"])
    bad = 0
    for k in range(first, first + count):
        expected = k % 2
        q = value_at(wave, "v(q)", tclk0 + (k + 1) * tper - 0.1e-9)
        if not (q > 0.9 * vdd if expected else q < 0.1 * vdd):
            bad += 1
    t0, t1 = tclk0 + first * tper, tclk0 + (first + count) * tper
    # the source's current runs into its + node: supplying is negative
    e = -vdd * integral(wave["time"], wave["i(v_vdd)"], t0, t1) / count
    lines.append(f"trip_mv = {trip[0]*1e3:.4f}")
    if bad:
        lines.append(f"note: {bad} of {count} decisions did not alternate")
        lines.append(f"energy_fj = {FAIL_ENERGY_FJ:g}")
    else:
        lines.append(f"energy_fj = {e*1e15:.2f}")
    return lines


def stage1_difference(wave, vdd, t_edge, tper, level=0.6):
    """dip - din when their mean first falls to level*vdd after t_edge."""
    t = wave["time"]
    dip, din = wave[DIP], wave[DIN]
    win = (t >= t_edge) & (t <= t_edge + tper / 2)
    tw, cm = t[win], (dip[win] + din[win]) / 2
    x = crossings(tw, cm, level * vdd, rising=False)
    if len(x) == 0:
        raise MeasureError(f"stage 1 never fell to {level} vdd after {t_edge:g} s")
    return float(np.interp(x[0], t, dip) - np.interp(x[0], t, din))


def trip_by_interpolation(va, da, vb, db):
    """Input at which the stage-1 difference is zero, from two levels.

    A larger input discharges dip faster, so d = dip - din must fall as the
    input rises; anything else is a broken measurement.
    """
    if not vb > va:
        raise MeasureError("level B must lie above level A")
    if not db < da:
        raise MeasureError(f"dip - din did not fall with the input ({da:g} -> {db:g})")
    return va - da * (vb - va) / (db - da)


SWEEP_MAIN, SWEEP_GAIN, SWEEP_WARM = 0, 1, 2     # roles of the trim sweep's decisions


def read_schedule(path, ncode):
    """The trim sweeps' schedule -> {column: array}, one entry a decision.

    Each run's decision 0 warms up. The main decisions take every code once,
    in order. A gain decision reads a code again at another level, either
    right after its main decision or at the main decision's place in another
    run, so that both see the same history.
    """
    names, data = read_table(path)
    if names != ["run", "decision", "code", "level", "role"]:
        raise MeasureError(f"{path}: header {names}")
    sched = {n: data[:, i] for i, n in enumerate(names)}
    for n in ("run", "decision", "code", "role"):
        if np.any(sched[n] != np.round(sched[n])):
            raise MeasureError(f"{path}: {n} is not a whole number")
        sched[n] = sched[n].astype(int)
    run, dec, code, role = sched["run"], sched["decision"], sched["code"], sched["role"]
    for r in np.unique(run):
        mine = run == r
        if not np.array_equal(dec[mine], np.arange(mine.sum())):
            raise MeasureError(f"{path}: run {r}'s decisions not numbered 0, 1, ...")
        if role[mine][0] != SWEEP_WARM or np.any(role[mine][1:] == SWEEP_WARM):
            raise MeasureError(f"{path}: run {r}: decision 0 alone must warm up")
    if np.any((role != SWEEP_MAIN) & (role != SWEEP_GAIN) & (role != SWEEP_WARM)):
        raise MeasureError(f"{path}: unknown role")
    main = np.nonzero(role == SWEEP_MAIN)[0]
    if not np.array_equal(code[main], np.arange(ncode)):
        raise MeasureError(f"{path}: the main decisions do not take each code once, in order")
    gain = np.nonzero(role == SWEEP_GAIN)[0]
    g_codes = code[gain]
    if len(np.unique(g_codes)) != len(gain) or len(gain) < 2:
        raise MeasureError(f"{path}: fewer than two gain codes, or one twice")
    if g_codes.min() != 0 or g_codes.max() != ncode - 1:
        raise MeasureError(f"{path}: the gain codes must span 0 to {ncode - 1}")
    for k in gain:
        j = main[code[k]]
        after = run[k] == run[j] and dec[k] == dec[j] + 1
        beside = run[k] != run[j] and dec[k] == dec[j]
        if not (after or beside):
            raise MeasureError(f"{path}: code {code[k]}'s gain decision does not share its main one's history")
        if sched["level"][k] == sched["level"][j]:
            raise MeasureError(f"{path}: code {code[k]}'s gain decision at its main level")
    return sched


def sweep_trips(sched, diff):
    """Each code's trip from its main decision and G1 = d(dip - din)/dv.

    G1 is measured at the gain codes and interpolated linearly in code
    between them. It must be negative: a larger input discharges dip faster.
    """
    code, role, level = sched["code"], sched["role"], sched["level"]
    main = np.nonzero(role == SWEEP_MAIN)[0]
    gain = np.nonzero(role == SWEEP_GAIN)[0]
    gain = gain[np.argsort(code[gain])]
    pair = main[code[gain]]
    g1 = (diff[gain] - diff[pair]) / (level[gain] - level[pair])
    if not np.all(g1 < 0):
        raise MeasureError(f"dip - din did not fall with the input at codes {code[gain][g1 >= 0]}")
    g1_main = np.interp(code[main], code[gain], g1)
    return level[main] - diff[main] / g1_main


def trim_transfer(d):
    """Bisected trips at codes 0, 63, 64, 127 and the swept T(code) (V)."""
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    ncode = int(plan_value(plan, "ncode"))
    trips = {}
    for c in (0, 63, 64, 127):
        tr = plan.get(f"trip_c{c}")
        if not tr or len(tr) != 2:
            raise MeasureError(f"plan has no trip point for code {c}")
        if tr[1] != 1:
            raise MeasureError(f"code {c}: the trip point lies outside the bisection bracket")
        trips[c] = tr[0]
    sched = read_schedule(os.path.join(d, "schedule"), ncode)
    diff = np.full(len(sched["code"]), np.nan)
    for r in np.unique(sched["run"]):
        wave = read_wave(os.path.join(d, f"sweep_{r}"), ["time", DIP, DIN])
        for k in np.nonzero((sched["run"] == r) & (sched["role"] != SWEEP_WARM))[0]:
            te = tclk0 + sched["decision"][k] * tper
            diff[k] = stage1_difference(wave, vdd, te, tper)
    v0 = sweep_trips(sched, diff)
    t_fast = v0 - v0[64]
    return trips, t_fast


def trim_figures(d):
    trips, t_fast = trim_transfer(d)
    steps = np.diff(t_fast)
    lines = []
    for c in (0, 63, 127):
        t_bis = trips[c] - trips[64]
        lines.append(f"code {c}: T bisection {t_bis*1e3:+.3f} mV, sweep {t_fast[c]*1e3:+.3f} mV")
    xcheck = max(abs((trips[c] - trips[64]) - t_fast[c]) for c in (0, 63, 127))
    lines.append(f"crosscheck_mv = {xcheck*1e3:.4f}")
    lines.append(f"step_63_64_mv = {(trips[64] - trips[63])*1e3:.4f}")
    lines.append(f"step_end_low_mv = {steps[0]*1e3:.4f}")
    lines.append(f"step_end_high_mv = {steps[-1]*1e3:.4f}")
    lines.append(f"step_min_mv = {steps.min()*1e3:.4f}")
    lines.append(f"range_pos_mv = {(trips[127] - trips[64])*1e3:.4f}")
    lines.append(f"range_neg_mv = {(trips[64] - trips[0])*1e3:.4f}")
    lines.append(f"step_max_mv = {np.abs(steps).max()*1e3:.4f}")
    return lines


CARRIES = (31, 63, 95)
FAIL_STEP_MV = 1000.0       # printed when a trip point lies outside its bracket: fails the row


def carry_figures(d):
    """Steps T(c+1) - T(c) at the carries, signed, and the largest magnitude."""
    plan = read_plan(os.path.join(d, "plan.txt"))
    lines, worst, failed = [], 0.0, False
    for c in CARRIES:
        trips = []
        for code in (c, c + 1):
            tr = plan.get(f"trip_c{code}")
            if not tr or len(tr) != 2:
                raise MeasureError(f"plan has no trip point for code {code}")
            trips.append(tr)
        if trips[0][1] != 1 or trips[1][1] != 1:
            lines.append(f"note: carry {c}/{c + 1}: a trip point lies outside its bisection bracket")
            failed = True
            continue
        step = (trips[1][0] - trips[0][0]) * 1e3
        lines.append(f"trip_c{c}_mv = {trips[0][0]*1e3:.4f}")
        lines.append(f"step_{c}_{c + 1}_mv = {step:.4f}")
        worst = max(worst, abs(step))
    lines.append(f"carry_step_max_mv = {FAIL_STEP_MV if failed else round(worst, 4)}")
    return lines


FAIL_HISTORY_MV = 1000.0    # printed when a trip point lies outside its bracket: fails the row


def reset_end(wave, vdd, t_edge, tper):
    """dip and din where ck first rises through 0.1 vdd after t_edge - tper/4.

    That is the end of the reset phase: later, the precharge devices' gate
    kicks dip and din above vdd.
    """
    t = wave["time"]
    up = crossings(t, wave["v(x_dut.ck)"], 0.1 * vdd, rising=True)
    up = up[(up > t_edge - tper / 4) & (up < t_edge + tper / 2)]
    if len(up) == 0:
        raise MeasureError(f"no ck edge near {t_edge:g} s")
    return float(np.interp(up[0], t, wave[DIP])), float(np.interp(up[0], t, wave[DIN]))


def history_figures(d):
    """Trip after a 1 minus trip after a 0, and dip/din at the end of the reset phase."""
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    tper, tclk0 = plan_value(plan, "tper"), plan_value(plan, "tclk0")
    trips = []
    for first in (0, 1):
        tr = plan.get(f"trip_after{first}")
        if not tr or len(tr) != 2:
            raise MeasureError(f"plan has no trip point after a decision of {first}")
        trips.append(tr)
    lines = []
    need = ["time", "v(x_dut.ck)", DIP, DIN]
    for first in (0, 1):
        wave = read_wave(os.path.join(d, f"wave_after{first}"), need)
        dip, din = reset_end(wave, vdd, tclk0 + tper, tper)
        lines.append(f"after {first}: dip {(vdd - dip)*1e3:.3f} mV and din {(vdd - din)*1e3:.3f} mV "
                     f"short of vdd at the end of the reset phase, dip - din {(dip - din)*1e3:+.3f} mV")
    if trips[0][1] != 1 or trips[1][1] != 1:
        lines.append("note: a trip point lies outside its bisection bracket")
        lines.append(f"history_abs_mv = {FAIL_HISTORY_MV:g}")
        return lines
    history = (trips[1][0] - trips[0][0]) * 1e3
    lines.append(f"trip_after0_mv = {trips[0][0]*1e3:.4f}")
    lines.append(f"trip_after1_mv = {trips[1][0]*1e3:.4f}")
    lines.append(f"history_mv = {history:.4f}")
    lines.append(f"history_abs_mv = {abs(history):.4f}")
    return lines


def history2_figures(d):
    """The decision two back: its move of the trip point after a last 0 and after a last 1."""
    plan = read_plan(os.path.join(d, "plan.txt"))
    trips = {}
    for pair in ("00", "10", "01", "11"):
        tr = plan.get(f"trip_after{pair}")
        if not tr or len(tr) != 2:
            raise MeasureError(f"plan has no trip point after {pair}")
        trips[pair] = tr
    lines = [f"trip_after{pair}_mv = {tr[0]*1e3:.4f}" for pair, tr in trips.items()]
    if any(tr[1] != 1 for tr in trips.values()):
        return lines + ["note: a trip point lies outside its bisection bracket",
                        f"history2_abs_mv = {FAIL_HISTORY_MV:g}"]
    after0 = (trips["10"][0] - trips["00"][0]) * 1e3
    after1 = (trips["11"][0] - trips["01"][0]) * 1e3
    return lines + [f"two_back_after0_mv = {after0:.4f}", f"two_back_after1_mv = {after1:.4f}",
                    f"history2_abs_mv = {max(abs(after0), abs(after1)):.4f}"]


def integration_time(wave, vdd, level=0.6):
    """First ck 50% rise to the mean of dip and din falling to level*vdd."""
    t = wave["time"]
    ck_up = crossings(t, wave["v(x_dut.ck)"], vdd / 2, rising=True)
    if len(ck_up) == 0:
        raise MeasureError("ck never rose")
    cm = (wave[DIP] + wave[DIN]) / 2
    fall = crossings(t, cm, level * vdd, rising=False)
    fall = fall[fall > ck_up[0]]
    if len(fall) == 0:
        raise MeasureError(f"stage 1 never fell to {level} vdd")
    return float(fall[0] - ck_up[0])


# A sweep must reach this many times 1/T: the part of the window above it then
# holds under 2.5% of white noise (1/(pi^2 f T) of it).
NOISE_STOP_WINDOWS = 4.0
# the low end of the sweep must lie below the input pole: |G| flat within this
GAIN_FLAT = 0.01


def window_noise(f, out_density, gain_dc, t_int):
    """Output noise through the integration window, referred to the input.

    The stage integrates its differential drain current for T, a window of
    transfer H(f) = T sinc(pi f T), so sigma_Q^2 = int S_out |H|^2 df. One volt
    at the input gives the charge |G(0)| T, so the input-referred sigma is
    sqrt(int S_out sinc^2 df) / |G(0)|; white S_out of density s gives
    s / (|G(0)| sqrt(2 T)).
    """
    f, out_density = np.asarray(f, float), np.asarray(out_density, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(out_density < 0):
        raise MeasureError("noise density is not a rising frequency list of non-negative values")
    if t_int <= 0:
        raise MeasureError("integration time must be positive")
    if not gain_dc > 0:
        raise MeasureError(f"low-frequency gain {gain_dc:g} is not positive")
    if f[-1] * t_int < NOISE_STOP_WINDOWS:
        raise MeasureError(f"the sweep stops at {f[-1]:g} Hz, under {NOISE_STOP_WINDOWS:g}/T "
                           f"({NOISE_STOP_WINDOWS / t_int:g} Hz)")
    w = np.sinc(f * t_int) ** 2          # numpy's sinc is sin(pi u)/(pi u)
    y = out_density ** 2 * w
    return float(np.sqrt(np.sum(np.diff(f) * (y[1:] + y[:-1]) / 2))) / gain_dc


def low_frequency_gain(f, out_density, in_density):
    """|G(0)| = onoise / inoise at the sweep's first point, checked flat a decade up."""
    f = np.asarray(f, float)
    if np.any(np.asarray(in_density) <= 0):
        raise MeasureError("input-referred density is not positive")
    gain = np.asarray(out_density, float) / np.asarray(in_density, float)
    if f[-1] < 10 * f[0]:
        raise MeasureError("the sweep spans less than a decade")
    g10 = float(np.interp(10 * f[0], f, gain))
    if abs(g10 / gain[0] - 1) > GAIN_FLAT:
        raise MeasureError(f"gain not flat at the sweep's low end ({gain[0]:g} at {f[0]:g} Hz, "
                           f"{g10:g} a decade up)")
    return float(gain[0])


def read_density(path):
    """wrdata of the noise plot: frequency, output and input-referred densities."""
    names, data = read_table(path)
    need = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    if names != need:
        raise MeasureError(f"{path}: columns {names}, not {need}")
    return data[:, 0], data[:, 1], data[:, 2]


def noise_figures(d):
    plan = read_plan(os.path.join(d, "plan.txt"))
    vdd = plan_value(plan, "vdd")
    wave = read_wave(os.path.join(d, "integ"), ["time", "v(x_dut.ck)", DIP, DIN])
    t_int = integration_time(wave, vdd)
    f, out, inp = read_density(os.path.join(d, "density"))
    gain = low_frequency_gain(f, out, inp)
    sigma = window_noise(f, out, gain, t_int)
    ipair = plan_value(plan, "ipair")
    if not ipair > 0:
        raise MeasureError(f"pair current {ipair} A is not positive")
    # the low-frequency gain is the pair's gm: nout is the drain current difference
    return [f"integration_ns = {t_int*1e9:.4f}",
            f"gain_lf_us = {gain*1e6:.2f}",
            f"pair_current_ua = {ipair*1e6:.3f}",
            f"pair_i_over_gm_mv = {ipair/gain*1e3:.3f}",
            f"out_density_1ghz_pa = {np.interp(1e9, f, out)*1e12:.3f}",
            f"sweep_stop_ghz = {f[-1]*1e-9:.1f}",
            f"noise_mv = {sigma*1e3:.4f}"]


def main(argv):
    benches = {"function": function_figures, "delay": delay_figures,
               "delay_curve": delay_curve_figures,
               "energy": energy_figures, "trim": trim_figures,
               "noise": noise_figures, "carry": carry_figures,
               "history": history_figures, "history2": history2_figures}
    if len(argv) < 2 or argv[1] not in benches:
        sys.stderr.write(__doc__)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not d:
        sys.stderr.write("no run folder: give DIR or set SIGNOFF_DIR\n")
        return 2
    try:
        lines = benches[argv[1]](d)
    except MeasureError as e:
        sys.stderr.write(f"shutcal_meas: {e}\n")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
