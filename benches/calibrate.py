#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrate.py: power-up calibration of one mismatch sample
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import shutcal_meas as meas  # noqa: E402

TPER, TCLK0 = 4e-9, 1e-9
K_REL = 3                 # reset released in the low phase after edge 3, supply up
TREL = TCLK0 + K_REL * TPER + 0.6 * TPER
VOTES, BITS = 5, 7
K_W0 = K_REL + 1          # edge w of code 64: the first edge after release
K_READY = K_W0 + BITS * (VOTES + 2)
K_STOP = K_READY + 1

# recalibration rule of the datasheet, and the operating range
RECAL_K, RECAL_V = 4.0, 0.006
TEMP_RANGE, VDD_RANGE = (-20.0, 85.0), (1.08, 1.32)

# modes: the plain calibration, and the ends of the trim range; an end mode
# calibrates against a reference vcmp - vcmn END_MARGIN inside the trip point of
# code 127 or 0 at the corner, found first under the override
MODES = {"": 0, "end_pos": 1, "end_neg": -1}
END_MARGIN = 0.001
END_BRACKET, END_STEPS = 0.128, 10

# where the plain calibration measures more than its residual: the trip points
# of the model's replay (slow), and the moves of the recalibration rule (slow_cold;
# slow_cold and typ for the range ends)
TRIP_CORNERS = ("slow",)
DRIFT_CORNERS = ("slow_cold",)
END_DRIFT_CORNERS = ("slow_cold", "typ")


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise SystemExit(f"calibrate: {name} is not set (run it through signoff)")
    return v


def deck_text(path, title, header, netlist):
    with open(path) as f:
        body = f.read()
    lines = body.split("\n")
    if path.endswith("noise.sp"):
        lines = lines[1:]                       # a deck's title line goes
    body = "\n".join(lines).replace("$ROOT", ROOT)
    body = body.replace("\n.end\n", "\n").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def bisect_block(tag, p, n, lo, hi, steps):
    return f"""
let bis_lo = {lo}
let bis_hi = {hi}
let bis_steps = {steps}
set bis_p = {p}
set bis_n = {n}
set bis_out = q
source {ROOT}/benches/trip_run.ctl
echo "{tag} $&bis_trip $&bis_ok" >> plan.txt
"""


def step_to(src, level):
    """A logic input that rises 10 ps into the transient, so d_cosim hears it."""
    return f"alter {src} pwl = [ 0 0 10e-12 {level} 1 {level} ]"


def set_override(code, cal, vdd):
    out = ["setplot const", step_to("v_ovr", vdd), step_to("v_calovr", cal * vdd)]
    for b in range(7):
        out.append(step_to(f"v_c{b}", ((code >> b) & 1) * vdd))
    return "\n".join(out) + "\n"


def move_block(tag, temp, vdd):
    """Trip point at the pins after a move of temperature and supply, code frozen."""
    vcm = vdd / 2
    c = ["setplot const", f"option temp = {temp}",
         f"alter v_vdd pwl = [ 0 {vdd} 1 {vdd} ]", f"alter v_vddb pwl = [ 0 {vdd} 1 {vdd} ]",
         f"alter v_cmp pwl = [ 0 {vcm} 1 {vcm} ]", f"alter v_cmn pwl = [ 0 {vcm} 1 {vcm} ]",
         f"let bis_vcm = {vcm}", f"let bis_vsup = {vdd}"]
    # within 2 mV of the trip before the move, at the step of a +-8 mV bracket
    return "\n".join(c) + "\n" + bisect_block(tag, "v_inp", "v_inn", "tfin - 0.002",
                                              "tfin + 0.002", 7)


def read_code(var, vdd):
    """Control lines: the code on the trim lines at the last point, into var."""
    c = ["let last = length(v(ta0)) - 1", f"let {var} = 0"]
    for b in range(7):
        c += [f"if v(ta{b})[last] > {vdd / 2}", f"  let {var} = {var} + {1 << b}", "end"]
    return c


def readback_block(vdd):
    """The code on the trim lines at the end of the last bisection, under the override."""
    c = ["setplot const", "let code_applied = -1", "setplot $bis_plot"]
    c += read_code("rb", vdd)
    c += ["let const.code_applied = rb", "setplot const",
          'echo "code_applied $&code_applied" >> plan.txt']
    return "\n".join(c) + "\n"


# Replay weights, one trim half at a time: the transfer is not additive across
# the 63/64 carry (notes/model-replay.md). Steps of each bit's bisection.
WEIGHT_STEPS = {0: 5, 1: 5, 2: 5, 3: 5, 4: 6, 5: 7}
HALF_BAND = 50e-6         # both halves when the first bit's vote is this close


def weight_codes(half):
    """{name: code} of one half's trip points beyond 64 and 65."""
    if half == "up":
        return {f"up{k}": 64 | (1 << k) for k in WEIGHT_STEPS if k > 0}
    codes = {"carry": 63}
    codes.update({f"down{k}": 63 ^ (1 << k) for k in WEIGHT_STEPS})
    return codes


def weight_blocks(vdd, half):
    """Control lines: the trip points of weight_codes(half).

    Each bracket is centred on twice the weight just measured below it (the
    64/65 step w01 for the first), +-6% and 0.25 mV: a centre from w01 alone
    is off by 16 times that step's 0.05 mV resolution at bit 4.
    """
    c = ["setplot const", "let w01 = t65 - t64", "let wprev = w01"]
    for name, code in weight_codes(half).items():
        if name == "carry":
            mid, width, steps = "t64 - abs(w01)", "(abs(w01) + 0.00025)", 6
        else:
            k = int(name[-1])
            base, sign = ("t64", "+") if half == "up" else ("t63", "-")
            scale = 1 if k == 0 else 2
            mid = f"{base} {sign} {scale} * wprev"
            width, steps = f"({0.06 * scale:g} * abs(wprev) + 0.00025)", WEIGHT_STEPS[k]
        c.append(set_override(code, 0, vdd)
                 + bisect_block(f"trip_norm_{code}", "v_inp", "v_inn",
                                f"{mid} - {width}", f"{mid} + {width}", steps))
        c.append("setplot const")
        if name == "carry":
            c.append("let t63 = bis_trip")
        elif half == "up":
            c.append("let wprev = bis_trip - t64")
        else:
            c.append("let wprev = t63 - bis_trip")
    return "\n".join(c) + "\n"


def first_bit_median(noise):
    """Median of the first bit's five vote noises (V): the model keeps bit 6
    (and searches above 64) when the calibration-mode trip lies below it."""
    return float(np.median(vote_noise(noise)[:VOTES]))


def half_blocks(vdd, noise):
    """Control lines: the weights of the half that the model's search takes,
    both halves when its first bit is within HALF_BAND of a tie."""
    m = first_bit_median(noise)
    return (f"setplot const\nif tcal < {m + HALF_BAND:.6e}\n" + weight_blocks(vdd, "up") + "end\n"
            + f"setplot const\nif tcal > {m - HALF_BAND:.6e}\n" + weight_blocks(vdd, "down")
            + "end\n")


SAVED = "v(clk) v(q) v(ready) v(cala) " + " ".join(f"v(ta{b})" for b in range(7))


# Integration (notes/ci-time.md). Sessions near zero input, the plain corners'
# and the slow replay's: trap at reltol 1e-3, votes within 0.007 mV of gear at
# 1e-4 and trtol 1. The range ends keep gear: about 45 mV out, trap at 1e-3
# placed code 0's trip 0.11 mV from gear at 1e-4 (trim bench, typ).
SESSION, END_SESSION, END_FIND = ("trap", "1e-3"), ("gear", "3e-4"), ("gear", "1e-3")
# Step caps: 40 ps for every bisection and for the power-ups whose votes must
# hold to 0.01 mV (the model's replay, the range ends); 60 ps for the other
# power-ups, whose votes lie within 0.026 mV of the most accurate setting
STEP_FINE, STEP_PLAIN = 40e-12, 60e-12


def bisect_setup(vdd, integration):
    """Control lines: the integration and trip_run.ctl's settings of a session."""
    method, reltol = integration
    return ["setplot const", f"let vsup = {vdd}", f"let bis_vcm = {vdd / 2}",
            f"let bis_vsup = {vdd}", f"option method={method}", f"option reltol={reltol}",
            f"let bis_tstep = {STEP_FINE:g}",
            f"let bis_tclk0 = {TCLK0}", f"let bis_tper = {TPER}", f"set bis_keep = ( {SAVED} )",
            f'echo "vdd {vdd}" > plan.txt']


def session_control(vdd, noise, trips=True, moves=(), vref=0.0):
    """The control block: trip points, power-up calibration, residual, moves."""
    vcm = vdd / 2
    c = [".control", "set wr_singlescale", "set wr_vecnames"]
    c += bisect_setup(vdd, END_SESSION if vref else SESSION)
    c += [f'echo "tper {TPER}" >> plan.txt',
          f'echo "tclk0 {TCLK0}" >> plan.txt', f'echo "trel {TREL}" >> plan.txt',
          f'echo "kw0 {K_W0}" >> plan.txt', f'echo "votes {VOTES}" >> plan.txt']
    # a. trip points with the override, DC supply, logic held in reset
    if trips:
        c.append(set_override(64, 0, vdd) + bisect_block("trip_norm_64", "v_inp", "v_inn", -0.06, 0.06, 12))
        # codes 65 and 64 in calibration mode lie within a few steps of V_trip(64)
        c.append("setplot const\nlet t64 = bis_trip\n")
        c.append(set_override(65, 0, vdd) + bisect_block("trip_norm_65", "v_inp", "v_inn", "t64 - 0.003", "t64 + 0.003", 7))
        c.append("setplot const\nlet t65 = bis_trip\n")
        c.append(set_override(64, 1, vdd) + bisect_block("trip_cal_64", "v_cmp", "v_cmn", "t64 - 0.003", "t64 + 0.003", 7))
        c.append("setplot const\nlet tcal = bis_trip\n")
        c.append(half_blocks(vdd, noise))
    # b. power-up: supply ramp, reset released at TREL, noise on vcmp - vcmn
    c += ["setplot const", step_to("v_ovr", 0), step_to("v_calovr", 0)]
    c += [step_to(f"v_c{b}", 0) for b in range(7)]
    c += [f"alter v_vdd pwl = [ 0 0 10e-9 {vdd} ]", f"alter v_vddb pwl = [ 0 0 10e-9 {vdd} ]",
          f"alter v_rst pwl = [ 0 0 {TREL} 0 {TREL + 50e-12} {vdd} ]"]
    noise = np.asarray(noise) + vref
    wp, wn = [0.0, vcm + noise[0] / 2], [0.0, vcm - noise[0] / 2]
    for k in range(1, len(noise)):
        t = TCLK0 + (k - 1) * TPER + TPER / 2 + 0.1e-9      # reset phase of cycle k-1
        wp += [t, vcm + noise[k - 1] / 2, t + 50e-12, vcm + noise[k] / 2]
        wn += [t, vcm - noise[k - 1] / 2, t + 50e-12, vcm - noise[k] / 2]
    c.append("alter v_cmp pwl = [ " + " ".join(f"{x:.6e}" for x in wp) + " ]")
    c.append("alter v_cmn pwl = [ " + " ".join(f"{x:.6e}" for x in wn) + " ]")
    step = STEP_FINE if trips or vref else STEP_PLAIN
    c += ["let code = 0", "let rdy = 0", f"tran {step:g} {TCLK0 + K_STOP * TPER}",
          "wrdata powerup v(clk) v(q) v(ready) v(cala) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)"]
    # the found code, read at the end of the run, frozen by the override
    c += read_code("cc", vdd)
    c += ["let const.code = cc", "let const.rdy = v(ready)[last]", "setplot const",
          'echo "code_end $&code $&rdy" >> plan.txt',
          f"alter v_vdd pwl = [ 0 {vdd} 1 {vdd} ]", f"alter v_vddb pwl = [ 0 {vdd} 1 {vdd} ]",
          "alter v_rst pwl = [ 0 0 1 0 ]",
          f"alter v_cmp pwl = [ 0 {vcm} 1 {vcm} ]", f"alter v_cmn pwl = [ 0 {vcm} 1 {vcm} ]",
          step_to("v_ovr", vdd), step_to("v_calovr", 0), "let cv = code"]
    for b in range(7):
        c += ["let bit = cv - 2 * floor(cv / 2)", "let cv = floor(cv / 2)", "let lv = bit * vsup",
              f"alter v_c{b} pwl = [ 0 0 10e-12 $&lv 1 $&lv ]"]
    # c. residual at the pins, normal mode, and the code that the override applied
    c.append(bisect_block("trip_final", "v_inp", "v_inn", vref - 0.005, vref + 0.005, 8))
    c.append("setplot const\nlet tfin = bis_trip\n")
    c.append(readback_block(vdd))

    # d. the frozen code after moves of temperature and supply
    for tag, temp, vmove in moves:
        c.append(move_block(tag, temp, vmove))
    c += [".endc", ".end"]
    return "\n".join(c) + "\n"


def votes_disagreed(wave, plan, code_bits_from_q=None):
    """Votes that differ from their bit's majority, over the seven bits.

    Bit b's code is written at edge w_b = kw0 + (6 - b) * (votes + 2); its votes
    are the decisions of edges w_b + 1 .. w_b + votes, read just before the
    next edge.
    """
    vdd = meas.plan_value(plan, "vdd")
    tper, tclk0 = meas.plan_value(plan, "tper"), meas.plan_value(plan, "tclk0")
    kw0, votes = int(meas.plan_value(plan, "kw0")), int(meas.plan_value(plan, "votes"))
    total = 0
    for i in range(7):
        w = kw0 + i * (votes + 2)
        dec = []
        for j in range(1, votes + 1):
            q = meas.value_at(wave, "v(q)", tclk0 + (w + j + 1) * tper - 0.1e-9)
            if 0.1 * vdd < q < 0.9 * vdd:
                raise meas.MeasureError(f"vote {j} of bit {6 - i} unresolved ({q:.3f} V)")
            dec.append(q > vdd / 2)
        ones = sum(dec)
        total += min(ones, votes - ones)
    return total


POWERUP_NEED = ["time", "v(clk)", "v(q)", "v(ready)"] + [f"v(ta{b})" for b in range(7)]


def powerup(d):
    """The plan and the power-up transient of a session."""
    plan = meas.read_plan(os.path.join(d, "plan.txt"))
    return plan, meas.read_wave(os.path.join(d, "powerup"), POWERUP_NEED)


def final_code(plan):
    """The code found at power-up, which the override must have applied since."""
    code_end, applied = plan.get("code_end"), plan.get("code_applied")
    if not code_end or len(code_end) != 2:
        raise meas.MeasureError("plan has no final code")
    if not applied or len(applied) != 1:
        raise meas.MeasureError("plan has no read-back of the code under the override")
    if int(applied[0]) != int(code_end[0]):
        raise meas.MeasureError(f"the override put code {int(applied[0])} on the trim lines, "
                                f"not the found code {int(code_end[0])}")
    return int(code_end[0])


def trip_lines(plan):
    trips = {}
    for k in ("trip_norm_64", "trip_norm_65", "trip_cal_64"):
        v = plan.get(k)
        if not v or len(v) != 2 or v[1] != 1:
            raise meas.MeasureError(f"{k}: no trip point inside its bisection bracket")
        trips[k] = v[0]
    # codes 64 and 65 differ by bit 0 alone: two units moved, against the one
    # unit of the calibration shift, and no carry in between
    half_step = (trips["trip_norm_65"] - trips["trip_norm_64"]) / 2
    mode_term = trips["trip_cal_64"] - (trips["trip_norm_64"] - half_step)
    return [f"raw_offset_mv = {trips['trip_norm_64']*1e3:.4f}",
            f"half_step_mv = {half_step*1e3:.4f}",
            f"mode_term_mv = {mode_term*1e3:.4f}"]


def half_trips(plan, half):
    """{code: trip} of one half, None when that half was not measured."""
    keys = {code: f"trip_norm_{code}" for code in weight_codes(half).values()}
    present = [k for k in keys.values() if k in plan]
    if not present:
        return None
    trip = {}
    for code, k in keys.items():
        v = plan.get(k)
        if not v or len(v) != 2 or v[1] != 1:
            raise meas.MeasureError(f"{k}: no trip point inside its bisection bracket")
        trip[code] = v[0]
    return trip


def sample_weights(plan):
    """This sample's trip at 64, its 63/64 step, and its weights up and down (V);
    the step and the weights of a half that was not measured are None."""
    trip = {}
    for code in (64, 65):
        v = plan.get(f"trip_norm_{code}")
        if not v or len(v) != 2 or v[1] != 1:
            raise meas.MeasureError(f"trip_norm_{code}: no trip point inside its bisection bracket")
        trip[code] = v[0]
    upper, lower = half_trips(plan, "up"), half_trips(plan, "down")
    if upper is None and lower is None:
        raise meas.MeasureError("no half of the trim transfer was measured")
    up = carry = down = None
    if upper is not None:
        trip.update(upper)
        up = [trip[64 | (1 << k)] - trip[64] for k in range(6)]
    if lower is not None:
        trip.update(lower)
        carry = trip[64] - trip[63]
        down = [trip[63] - trip[63 ^ (1 << k)] for k in range(6)]
    return trip[64], carry, up, down


def shift(code, carry, up, down):
    """T(code) - T(64): weights summed up from 64, or down from 63."""
    if code == 64:
        return 0.0
    weights = up if code > 64 else down
    if weights is None:
        raise meas.MeasureError(f"code {code} lies in the half that was not measured")
    if code > 64:
        return sum(((code >> k) & 1) * w for k, w in enumerate(up))
    return -carry - sum((1 - ((code >> k) & 1)) * w for k, w in enumerate(down))


def vote_noise(noise):
    """The input noise at each vote, bit 6 first: edge w_b + 1 .. w_b + VOTES."""
    out = []
    for i in range(BITS):
        w = K_W0 + i * (VOTES + 2)
        out += [noise[w + j] for j in range(1, VOTES + 1)]
    return out


def replay_lines(plan, noise, code, residual):
    """The model's calibration of this sample, replayed, against the transistors'."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import shutcal_model as model
    try:
        trip64, carry, up, down = sample_weights(plan)
    except meas.MeasureError as e:
        return [f"note: the replay has no trim transfer ({e})",
                "model_diff_mv = 1000", "model_gap_mv = 1000"]
    cal64 = plan["trip_cal_64"][0]
    lines = []
    if carry is not None:
        lines.append(f"carry_63_64_mv = {carry * 1e3:.4f}")
    for name, ws in (("up", up), ("down", down)):
        lines += [f"weight_{name}{k}_mv = {w * 1e3:.4f}" for k, w in enumerate(ws or [])]
    try:
        code_m = model.sar(lambda c: (cal64 + shift(c, carry, up, down)) * 1e3,
                           [x * 1e3 for x in vote_noise(noise)], votes=VOTES)
    except meas.MeasureError as e:
        return lines + [f"note: the model's search left the measured half ({e})",
                        "model_diff_mv = 1000", "model_gap_mv = 1000"]
    res_m = trip64 + shift(code_m, carry, up, down)
    lines += [f"model_code = {code_m}", f"codes_differ = {int(code_m != code)}",
              f"model_residual_signed_mv = {res_m * 1e3:.4f}"]
    if residual is None:
        return lines + ["note: the transistors' residual is not measured",
                        "model_diff_mv = 1000", "model_gap_mv = 1000"]
    return lines + [f"model_diff_mv = {abs(res_m - residual) * 1e3:.4f}",
                    f"model_gap_mv = {(abs(res_m) - abs(residual)) * 1e3:.4f}"]


def figures(d, trips=True, moves=(), noise=None):
    plan, wave = powerup(d)
    lines = trip_lines(plan) if trips else []
    cycles = meas.ready_cycles(wave, plan)
    if cycles is None:
        lines.append(f"note: ready did not rise within {K_STOP - K_REL} cycles of the release; "
                     "the residual is not measured")
        lines.append("ready_cycles = 1000")
        lines.append("residual_mv = 1000")
        if moves:
            lines.append("residual_drift_mv = 1000")
        if trips:
            lines += ["model_diff_mv = 1000", "model_gap_mv = 1000"]
        return lines
    code = final_code(plan)
    lines.append(f"code = {code}")
    lines.append(f"votes_disagreed = {votes_disagreed(wave, plan)}")
    lines.append(f"ready_cycles = {cycles}")
    fin = plan.get("trip_final")
    if not fin or len(fin) != 2:
        raise meas.MeasureError("plan has no residual")
    if fin[1] != 1:
        lines.append("note: the residual lies outside +-5 mV")
        lines.append(f"residual_signed_mv = {'+' if fin[0] > 0 else '-'}5")
        lines.append("residual_mv = 5")
    else:
        lines.append(f"residual_signed_mv = {fin[0]*1e3:.4f}")
        lines.append(f"residual_mv = {abs(fin[0])*1e3:.4f}")
    if trips:
        lines += replay_lines(plan, noise, code, fin[0] if fin[1] == 1 else None)
    if moves:
        lines += move_lines(plan, moves)
    return lines


def signed(x):
    return ("p" if x > 0 else "m" if x < 0 else "") + f"{abs(x):g}"


def moves_in_range(temp, vdd):
    """Moves by the recalibration rule's temperature and supply steps that stay in range."""
    dts = [d for d in (RECAL_K, -RECAL_K) if TEMP_RANGE[0] <= temp + d <= TEMP_RANGE[1]]
    dvs = [d for d in (RECAL_V, -RECAL_V) if VDD_RANGE[0] - 1e-9 <= vdd + d <= VDD_RANGE[1] + 1e-9]
    moves = []
    for dt in [0.0] + dts:
        for dv in [0.0] + dvs:
            if dt or dv:
                tag = f"move_t{signed(dt)}_v{signed(dv * 1e3)}"
                moves.append((tag, temp + dt, round(vdd + dv, 6)))
    return moves


def end_moves(temp, vdd):
    """The moves that take temperature and supply the same way: both raise the
    frozen correction, so at a range end one of these leaves the largest residual."""
    return [m for m in moves_in_range(temp, vdd)
            if (m[1] - temp) * (m[2] - vdd) > 0]


def move_lines(plan, moves, ref=0.0):
    """The trip point after each move against ref, and the worst magnitude."""
    if not moves:
        raise meas.MeasureError("no move of temperature or supply lies in the operating range")
    lines, worst = [], 0.0
    for tag, _, _ in moves:
        v = plan.get(tag)
        if not v or len(v) != 2:
            raise meas.MeasureError(f"plan has no {tag}")
        if v[1] != 1:
            lines.append(f"note: {tag} lies outside its bisection bracket")
            worst = max(worst, 8e-3)
            continue
        lines.append(f"{tag}_signed_mv = {(v[0] - ref) * 1e3:.4f}")
        worst = max(worst, abs(v[0] - ref))
    lines.append(f"residual_drift_mv = {worst * 1e3:.4f}")
    return lines


def end_find_control(vdd, sign):
    """The control block that bisects the trip point of code 127 or 0."""
    code = 127 if sign > 0 else 0
    lo, hi = sorted((0.0, sign * END_BRACKET))
    c = [".control"] + bisect_setup(vdd, END_FIND)
    c += [set_override(code, 0, vdd) + bisect_block("trip_end", "v_inp", "v_inn", lo, hi, END_STEPS),
          ".endc", ".end"]
    return "\n".join(c) + "\n"


def end_reference(plan, sign):
    """(trip point of the end code, reference END_MARGIN inside it), in V."""
    v = plan.get("trip_end")
    if not v or len(v) != 2:
        raise meas.MeasureError("plan has no trip point of the end code")
    if v[1] != 1 or sign * v[0] <= END_MARGIN:
        raise meas.MeasureError(f"the end code's trip point lies outside "
                                f"{sign * END_MARGIN * 1e3:g} .. {sign * END_BRACKET * 1e3:g} mV")
    return v[0], v[0] - sign * END_MARGIN


def end_figures(d, vref, trip_end, moves=()):
    plan, wave = powerup(d)
    lines = [f"trip_end_mv = {trip_end * 1e3:.4f}", f"reference_mv = {vref * 1e3:.4f}"]
    if meas.ready_cycles(wave, plan) is None:
        lines += ["note: ready never rose; nothing is measured", "residual_end_mv = 1000"]
        return lines + (["residual_drift_mv = 1000"] if moves else [])
    fin = plan.get("trip_final")
    if not fin or len(fin) != 2:
        raise meas.MeasureError("plan has no trip point")
    lines.append(f"code = {final_code(plan)}")
    if fin[1] != 1:
        lines += ["note: the trip point lies more than 5 mV from the reference",
                  "residual_end_mv = 5"]
        return lines + (["residual_drift_mv = 1000"] if moves else [])
    lines += [f"residual_end_signed_mv = {(fin[0] - vref) * 1e3:.4f}",
              f"residual_end_mv = {abs(fin[0] - vref) * 1e3:.4f}"]
    if moves:
        lines += move_lines(plan, moves, ref=vref)
    return lines


def main():
    header, netlist, d = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    mode = sys.argv[1] if len(sys.argv) == 2 else ""
    if mode not in MODES or len(sys.argv) > 2:
        raise SystemExit(f"calibrate: unknown mode {' '.join(sys.argv[1:])}")
    sign, corner = MODES[mode], env("SIGNOFF_CORNER")
    trips = mode == "" and corner in TRIP_CORNERS
    drift = corner in (END_DRIFT_CORNERS if sign else DRIFT_CORNERS)
    seed_s = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_s) if seed_s.strip() else 0
    # 1. noise estimate at this corner
    deck = deck_text(os.path.join(HERE, "noise.sp"), "shutcal calibrate: noise estimate",
                     header, netlist)
    meas.run_ngspice(deck, d, "noise", "calibrate")
    nz = meas.noise_figures(d)
    sigma = float([l for l in nz if l.startswith("noise_mv")][0].split("=")[1]) * 1e-3
    # 2. an end mode's reference, from the end code's trip point at this corner
    vref = trip_end = 0.0
    if sign:
        deck = deck_text(os.path.join(HERE, "calibrate_session.sp"), "shutcal calibrate: end code",
                         header, netlist) + end_find_control(vdd, sign)
        meas.run_ngspice(deck, d, "end", "calibrate")
        os.replace(os.path.join(d, "plan.txt"), os.path.join(d, "plan_end.txt"))
        try:
            trip_end, vref = end_reference(meas.read_plan(os.path.join(d, "plan_end.txt")), sign)
        except meas.MeasureError as e:
            raise SystemExit(f"calibrate: {e}")
    # 3. the session; noise values: one a period from edge 0 to the ready edge
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma, K_READY + 1)
    noise = np.concatenate((noise, np.zeros(1)))      # stops at ready
    temp = float(env("SIGNOFF_TEMP"))
    moves = [] if not drift else end_moves(temp, vdd) if sign else moves_in_range(temp, vdd)
    deck = deck_text(os.path.join(HERE, "calibrate_session.sp"), "shutcal calibrate session",
                     header, netlist) + session_control(vdd, noise, trips=trips,
                                                        moves=moves, vref=vref)
    meas.run_ngspice(deck, d, "session", "calibrate")
    with open(os.path.join(d, "noise_seq.txt"), "w") as f:
        f.write("noise_v\n" + "\n".join(f"{x:.6e}" for x in noise) + "\n")
    try:
        if sign:
            lines = end_figures(d, vref, trip_end, moves)
        else:
            lines = figures(d, trips=trips, moves=moves, noise=noise)
    except meas.MeasureError as e:
        raise SystemExit(f"calibrate: {e}")
    print(f"seed = {seed}")
    print(f"sigma_n_mv = {sigma*1e3:.4f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
