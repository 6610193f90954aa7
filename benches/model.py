#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: yield model's parameters at the corner, then its yield
# ----------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import shutcal_meas as meas    # noqa: E402
import shutcal_model as model  # noqa: E402

TPER, TCLK0  = 4e-9, 0.5e-9
LEAD         = 1.9e-9       # a decision's code and input change this long before its edge
WARMUP       = 1            # decisions before the first one read (notes/trip-first-decision.md)
SPAN_1       = 3e-3         # first pass: code 64 at +-3 mV, the others at 0
SPAN         = 2e-3         # second pass: +-2 mV about the first pass's trip point
JUMP         = 10e-3        # an input step above this gets a settling decision
LEVEL        = 0.6          # dip - din read where their mean falls to 0.6 vdd
UNIT_RAMP    = (0.2e-9, 1.2e-9)
UNIT_DVT     = 0.01         # gate shift standing for a threshold shift of the unit finger
STEP_CAP     = 40e-12       # weights within 0.03 mV of a 10 ps cap (notes/ci-time.md)
RELTOL       = 1e-3         # weights within 0.3% of 1e-4, the same yield (notes/ci-time.md)
SENS_SPAN    = 0.5e-3       # reference decisions at the code-64 estimate -+ this
SENS_DVT     = 2e-3         # gate shift standing for a threshold shift of one device
SENS_DBETA   = 0.02         # relative current factor change of one device
LATCH_LEVEL  = 0.3          # op - on read where their mean rises to 0.3 vdd
OP, ON       = "v(x_dut.op)", "v(x_dut.on)"

# codes read: 64, 63 (the carry of bit 6), then 64 with one bit turned over
CODES = [64, 63] + [64 ^ (1 << b) for b in range(model.BITS)]


def env(name):
    v = os.environ.get(name)
    if v is None:
        raise SystemExit(f"model: {name} is not set (run it through signoff)")
    return v


# ----------------------------------------------------------------------------
# device sizes from the simulated netlist
# ----------------------------------------------------------------------------
UNIT_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def size_um(text):
    """'1.05u', '0.28e-6' or '2.8e-07' in um."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([unpm]?)", text)
    if not m:
        raise meas.MeasureError(f"size {text!r} does not parse")
    v = float(m.group(1))
    if m.group(2):
        return v * UNIT_SCALE[m.group(2)]
    return v * 1e6 if v < 1e-3 else v


def mos_lines(path):
    """(name, d, g, s, model, w um, l um, m, line index) of every sg13_lv_nmos/pmos instance."""
    if not os.path.isfile(path):
        raise meas.MeasureError(f"no netlist {path}")
    out = []
    with open(path) as f:
        for index, line in enumerate(f):
            words = line.split()
            if len(words) < 6 or not words[0][0] in "xX" or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            kv = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if "w" not in kv or "l" not in kv:
                raise meas.MeasureError(f"{path}: device without w or l: {line.strip()}")
            out.append((words[0], words[1], words[2], words[3], words[5],
                        size_um(kv["w"]), size_um(kv["l"]), int(float(kv.get("m", "1"))), index))
    return out


def core_sizes(path):
    """The trim unit's W and L and its fingers a bit."""
    units = []
    count = {"dip": [0] * model.BITS, "din": [0] * model.BITS}
    for name, d, g, s, kind, w, l, m, _ in mos_lines(path):
        if kind == "sg13_lv_nmos" and g in ("dip", "din") and d == s:
            units += [(w, l)] * m
            line = re.search(r"t([bt])(\d)$", d)
            if line and line.group(2) != "7":
                side = "dip" if line.group(1) == "b" else "din"
                if side != g:
                    raise meas.MeasureError(f"{path}: {name}: drive {d} on {g}")
                count[side][int(line.group(2))] += m
    if count["dip"] != count["din"] or 0 in count["dip"]:
        raise meas.MeasureError(f"{path}: trim fingers a bit, dip {count['dip']}, din {count['din']}")
    if len(set(units)) != 1:
        raise meas.MeasureError(f"{path}: trim fingers of more than one size: {sorted(set(units))}")
    return dict(unit_w=units[0][0], unit_l=units[0][1], fingers=tuple(count["dip"]))


CORE_CELLS = ("shutcal_core", "shutcal_input", "shutcal_latch")


def cell_of_lines(path):
    """The subcircuit that each line of the netlist lies in, or None."""
    cells, cell = [], None
    with open(path) as f:
        for line in f:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1]
            cells.append(cell)
            if words and words[0].lower() == ".ends":
                cell = None
    return cells


def core_devices(path, devices=model.DEVICES):
    """{name: (model, instances)} of each device that the model names, found in the
    core's cells by its model, gate and channel ends; an instance is (line index, w, l, m).

    tail and ptail take the node found at the other end of the first device that
    names them. A device with no instance fails the bench.
    """
    lines = mos_lines(path)
    cells = cell_of_lines(path)
    lines = [x for x in lines if cells[x[-1]] in CORE_CELLS]
    nodes = {}
    found = {}
    for name, kind, gate, ends in devices:
        known = [nodes.get(e, e) for e in ends]
        open_ends = [e for e in ends if e in ("tail", "ptail") and e not in nodes]
        instances, others = [], set()
        for inst, d, g, s, k, w, l, m, index in lines:
            pins = {d, s}
            if k != kind or g != gate:
                continue
            if not open_ends and pins == set(known):
                instances.append((index, w, l, m))
            elif len(open_ends) == 1 and len(pins) == 2 and set(known) - set(open_ends) <= pins:
                fixed = (set(known) - set(open_ends)).pop()
                others.add((pins - {fixed}).pop())
                instances.append((index, w, l, m))
        if open_ends and len(others) > 1:
            raise meas.MeasureError(f"{path}: {name}: {open_ends[0]} is more than one node: {sorted(others)}")
        if not instances:
            raise meas.MeasureError(f"{path}: no instance of {name} ({kind}, gate {gate}, "
                                    f"channel {' '.join(ends)})")
        if open_ends:
            nodes[open_ends[0]] = others.pop()
        found[name] = (kind, instances)
    return found


def shifted_netlist(path, found, controls, out):
    """A copy of the netlist in which each named device's gate sits behind a source of
    its own and a current source across its channel carries its drain current times
    a control: controls[name] = (gate shift V, current factor change) a decision."""
    with open(path) as f:
        lines = f.read().split("\n")
    added = {}
    for i, (name, (kind, instances)) in enumerate(found.items()):
        shift, factor = controls[name]
        for k, (index, _, _, _) in enumerate(instances):
            words = lines[index].split()
            drain, gate, source = words[1:4]
            words[1], words[2] = f"sens_d{i}_{k}", f"sens_g{i}"
            lines[index] = " ".join(words)
            add = [f"v_sens_d{i}_{k} {drain} sens_d{i}_{k} 0",
                   f"b_sens_d{i}_{k} {drain} {source} i=v(sens_b{i})*i(v_sens_d{i}_{k})"]
            if k == 0:
                add = [f"* sensitivity of {name}",
                       f"v_sens_g{i} sens_g{i} {gate} {stepped(shift)}",
                       f"v_sens_b{i} sens_b{i} 0 {stepped(factor)}"] + add
            added[index] = add
    text = []
    for index, line in enumerate(lines):
        text.append(line)
        text += added.get(index, [])
    with open(out, "w") as f:
        f.write("\n".join(text))
    return out


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def noise_deck(header, netlist):
    with open(os.path.join(HERE, "noise.sp")) as f:
        body = f.read().split("\n", 1)[1]
    body = body.replace("$ROOT", ROOT).rstrip()
    if not body.endswith(".end"):
        raise SystemExit("model: benches/noise.sp does not end in .end")
    return f"shutcal model: noise estimate\n.include {header}\n.include {netlist}\n{body}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def stepped(values):
    """PWL holding values[k] for decision k, changing LEAD before its edge."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = TCLK0 + k * TPER - LEAD
        pts += [(t, values[k - 1]), (t + 50e-12, values[k])]
    return pwl(pts)


def schedule(centres, span):
    """Decisions (code, cal, level V) and the two read for each key: warm-up, then
    each code, and calibration mode at code 64, at centre -+ span.

    A change of mode or an input step above JUMP gets one decision more before the
    two read: the first decision after the step to code 0 read 0.6 mV off at slow.
    """
    dec = [(64, 0, 0.0)] * WARMUP
    reads = {}
    for key in CODES + ["cal"]:
        code, cal = (64, 1) if key == "cal" else (key, 0)
        lo, hi = centres[key] - span, centres[key] + span
        if cal != dec[-1][1] or abs(lo - dec[-1][2]) > JUMP:
            dec.append((code, cal, lo))
        reads[key] = (len(dec) - WARMUP, len(dec) + 1 - WARMUP)
        dec += [(code, cal, lo), (code, cal, hi)]
    return dec, reads


def first_schedule():
    """Decisions of the first pass: code 64 at -+ SPAN_1, every other code once at 0."""
    dec = [(64, 0, 0.0)] * WARMUP + [(64, 0, -SPAN_1), (64, 0, SPAN_1)]
    dec += [(c, 0, 0.0) for c in CODES[1:]]
    return dec + [(64, 1, 0.0), (64, 1, 0.0)]


def first_estimates(diffs):
    """Trip points from the first pass: code 64 by interpolation, the others linear in G1."""
    trip64 = meas.trip_by_interpolation(-SPAN_1, diffs[0], SPAN_1, diffs[1])
    gain = (diffs[0] - diffs[1]) / (2 * SPAN_1)
    base = (diffs[0] + diffs[1]) / 2
    out = {64: trip64, "cal": trip64 + (diffs[-1] - base) / gain}
    for i, c in enumerate(CODES[1:]):
        out[c] = trip64 + (diffs[2 + i] - base) / gain
    return out


def sensitivity_schedule(centre, names):
    """Decisions at code 64 after the second pass, and the controls of each device:
    a settling decision, the centre -+ SENS_SPAN and the centre with nominal devices,
    then the centre with each device's gate shifted, then with its current factor."""
    dec = [(64, 0, centre), (64, 0, centre - SENS_SPAN), (64, 0, centre + SENS_SPAN), (64, 0, centre)]
    shifts = {}
    for name in names:
        shifts[name] = (len(dec), len(dec) + 1)
        dec += [(64, 0, centre), (64, 0, centre)]
    return dec, shifts


def sensitivity_controls(count, start, shifts):
    """controls[name] = (gate shift V, current factor change) for each of count decisions,
    the sensitivity decisions beginning at decision start."""
    controls = {}
    for name, (k_vt, k_beta) in shifts.items():
        vt, beta = [0.0] * count, [0.0] * count
        vt[start + k_vt], beta[start + k_beta] = SENS_DVT, SENS_DBETA
        controls[name] = (vt, beta)
    return controls


def latch_difference(wave, vdd, t_edge, tper, level=LATCH_LEVEL):
    """op - on when their mean first rises to level*vdd after t_edge."""
    t = wave["time"]
    op, on = wave[OP], wave[ON]
    win = (t >= t_edge) & (t <= t_edge + tper / 2)
    x = meas.crossings(t[win], (op[win] + on[win]) / 2, level * vdd, rising=True)
    if len(x) == 0:
        raise meas.MeasureError(f"op and on never rose to {level} vdd after {t_edge:g} s")
    return float(np.interp(x[0], t, op) - np.interp(x[0], t, on))


def sensitivities(diffs, shifts, span=SENS_SPAN):
    """Trip shift of each device, (per volt of gate shift, V per unit current factor),
    from op - on at the sensitivity decisions (settling decision first), and the
    trip and curvature of the nominal decisions (V).

    A larger input makes op - on larger; the trip moves by minus the change of
    op - on over that gain.
    """
    if not all(np.isfinite(diffs)):
        raise meas.MeasureError("an op - on reading is not a number")
    low, high, centre = diffs[1], diffs[2], diffs[3]
    gain = (high - low) / (2 * span)
    if not gain > 0:
        raise meas.MeasureError(f"op - on did not rise with the input ({low:g} -> {high:g})")
    out = {}
    for name, (k_vt, k_beta) in shifts.items():
        out[name] = (-(diffs[k_vt] - centre) / gain / SENS_DVT,
                     -(diffs[k_beta] - centre) / gain / SENS_DBETA)
    trip = -centre / gain
    curvature = (centre - (low + high) / 2) / gain
    return out, trip, curvature


def unit_fingers(vdd, w, l):
    """Unit fingers alone: on and off, nominal, W + dW, L + dL and a gate shift."""
    lo = LEVEL * vdd
    t0, t1 = UNIT_RAMP
    lines = ["* unit trim fingers, each on its own gate ramp from vdd to the read level"]
    variants = [("nom", w, l, 0.0), ("dw", w + model.DW_UM, l, 0.0),
                ("dl", w, l + model.DL_UM, 0.0), ("dvt", w, l, UNIT_DVT)]
    for tag, wv, lv, shift in variants:
        for state, drive in (("on", 0.0), ("off", vdd)):
            k = f"{tag}_{state}"
            ramp = pwl([(0, vdd - shift), (t0, vdd - shift), (t1, lo - shift), (1, lo - shift)])
            lines += [f"v_ug_{k} ug_{k} 0 {ramp}",
                      f"v_ud_{k} ud_{k} 0 {drive}",
                      f"x_u_{k} ud_{k} ug_{k} ud_{k} 0 sg13_lv_nmos w={wv:.4f}u l={lv:.4f}u ng=1 mm_ok=0"]
    return "\n".join(lines), [f"{tag}_{state}" for tag, _, _, _ in variants for state in ("on", "off")]


def params_deck(header, netlist, vdd, decisions, unit=None, latch=False):
    vcm = vdd / 2
    inp = [vcm + lv / 2 if not cal else vcm for _, cal, lv in decisions]
    inn = [vcm - lv / 2 if not cal else vcm for _, cal, lv in decisions]
    cmp_ = [vcm + lv / 2 if cal else vcm for _, cal, lv in decisions]
    cmn = [vcm - lv / 2 if cal else vcm for _, cal, lv in decisions]
    lines = ["shutcal model: stage-1 difference against input, trim bits and mode",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/shutcal.spice", f".include {ROOT}/benches/shutcal_fixture.inc",
             f".param vstart={{vdd}} tramp=10p tper={TPER:g} tclk0={TCLK0:g}",
             f"v_inp inps 0 {stepped(inp)}", f"v_inn inns 0 {stepped(inn)}",
             f"v_cmp cmps 0 {stepped(cmp_)}", f"v_cmn cmns 0 {stepped(cmn)}",
             f"v_cala cala 0 {stepped([cal * vdd for _, cal, _ in decisions])}"]
    for b in range(model.BITS):
        lines.append(f"v_ta{b} ta{b} 0 {stepped([((c >> b) & 1) * vdd for c, _, _ in decisions])}")
    save = [meas.DIP, meas.DIN] + ([OP, ON] if latch else [])
    if unit:
        text, tags = unit_fingers(vdd, *unit)
        lines.append(text)
        save += [f"i(v_ug_{k})" for k in tags]
    tstop = TCLK0 + len(decisions) * TPER
    lines += [f".option method=gear reltol={RELTOL:g}",
              ".save " + " ".join(save),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_CAP:g} {tstop:.6e}",
              "wrdata wave " + " ".join(save),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def differences(wave, vdd, count):
    """dip - din at the read level, one a decision after the warm-up."""
    return [meas.stage1_difference(wave, vdd, TCLK0 + k * TPER, TPER, LEVEL)
            for k in range(WARMUP, count)]


def trips(diffs, decisions, reads):
    """Trip point of each key by interpolation, and G1 at code 64."""
    read = decisions[WARMUP:]
    out = {}
    for key, (i, j) in reads.items():
        va, vb = read[i][2], read[j][2]
        out[key] = meas.trip_by_interpolation(va, diffs[i], vb, diffs[j])
    i, j = reads[64]
    gain = (diffs[i] - diffs[j]) / (read[j][2] - read[i][2])
    return out, gain


def figure(lines, name):
    """The value printed as 'name = number'; missing or garbled raises."""
    found = [l.split("=", 1)[1] for l in lines if l.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise meas.MeasureError(f"{len(found)} lines give {name}")
    try:
        return float(found[0])
    except ValueError:
        raise meas.MeasureError(f"{name} = {found[0].strip()} is not a number")


def read_unit(wave, vdd):
    """Switched charge (on minus off) of each unit finger over the read swing."""
    t0, t1 = UNIT_RAMP
    charge = {}
    for k in [f"{tag}_{s}" for tag in ("nom", "dw", "dl", "dvt") for s in ("on", "off")]:
        name = f"i(v_ug_{k})"
        if name not in wave:
            raise meas.MeasureError(f"no vector {name}")
        charge[k] = meas.integral(wave["time"], wave[name], t0 - 0.1e-9, t1 + 0.1e-9)
    switched = {tag: charge[f"{tag}_on"] - charge[f"{tag}_off"] for tag in ("nom", "dw", "dl", "dvt")}
    if not abs(switched["nom"]) > 0:
        raise meas.MeasureError("the unit finger switches no charge")
    return switched


def unit_sigma(switched, w, l):
    """Relative sigma of one finger's switched charge from the kit's W, L and Vth errors."""
    q = switched["nom"]
    rel_w = (switched["dw"] - q) / q                   # per DW_UM, one sigma
    rel_l = (switched["dl"] - q) / q                   # per DL_UM, one sigma
    svt_mv = model.AVT_N_MV_UM / np.sqrt(w * l)
    rel_vt = (switched["dvt"] - q) / q * svt_mv / (UNIT_DVT * 1e3)
    return float(np.sqrt(rel_w ** 2 + rel_l ** 2 + rel_vt ** 2)), rel_w, rel_l, rel_vt


def read_pass(path, vdd, count):
    """A pass's wave and its stage-1 differences; a short or garbled file raises."""
    wave = meas.read_wave(path, ["time", meas.DIP, meas.DIN])
    end = TCLK0 + count * TPER
    if wave["time"][-1] < end - TPER / 2:
        raise meas.MeasureError(f"{path} ends at {wave['time'][-1]:g} s, before its last decision")
    return wave, differences(wave, vdd, count)


def transient(header, netlist, d, name, vdd, decisions, unit=None, latch=False):
    meas.run_ngspice(params_deck(header, netlist, vdd, decisions, unit, latch), d, name, "model")
    os.replace(os.path.join(d, "wave"), os.path.join(d, name + ".wave"))
    return read_pass(os.path.join(d, name + ".wave"), vdd, len(decisions))


def latch_differences(wave, vdd, first, count):
    """op - on of decisions first .. count - 1 (after the warm-up)."""
    for name in (OP, ON):
        if name not in wave:
            raise meas.MeasureError(f"no vector {name}")
    return [latch_difference(wave, vdd, TCLK0 + (WARMUP + k) * TPER, TPER) for k in range(first, count)]


def terms(found, sens):
    """A model Term for each device: its sensitivities and the kit's sigmas for its instances."""
    out = []
    for name, _, _, _ in model.DEVICES:
        kind, instances = found[name]
        svt, sbeta = model.device_sigmas(kind, [(w, l, m) for _, w, l, m in instances])
        vt, beta = sens[name]
        out.append(model.Term(name, vt, svt, beta * 1e3, sbeta))
    return tuple(out)


def measure(header, netlist, d, vdd):
    """The corner's parameters and the lines that report them."""
    sizes = core_sizes(netlist)
    found = core_devices(netlist)

    # noise, pair current and I/gm
    meas.run_ngspice(noise_deck(header, netlist), d, "noise", "model")
    noise = meas.noise_figures(d)
    sigma_n = figure(noise, "noise_mv")
    i_over_gm = figure(noise, "pair_i_over_gm_mv")

    # two passes: a linear estimate, then each trip point by interpolation about it;
    # the second pass ends with the sensitivity decisions at code 64
    first = first_schedule()
    wave, diffs = transient(header, netlist, d, "pass1", vdd, first,
                            unit=(sizes["unit_w"], sizes["unit_l"]))
    switched = read_unit(wave, vdd)
    centres = first_estimates(diffs)
    second, reads = schedule(centres, SPAN)
    extra, shifts = sensitivity_schedule(centres[64], list(found))
    controls = sensitivity_controls(len(second + extra), len(second), shifts)
    shifted = shifted_netlist(netlist, found, controls, os.path.join(d, "sensitivity.spice"))
    wave, diffs = transient(header, shifted, d, "pass2", vdd, second + extra, latch=True)
    count = len(second) - WARMUP
    sens, latch_trip, curvature = sensitivities(
        latch_differences(wave, vdd, count, count + len(extra)), shifts)
    diffs = diffs[:count]
    tr, gain = trips(diffs, second, reads)
    if not gain > 0:
        raise meas.MeasureError(f"stage-1 gain {gain:g} is not positive")
    off_centre = max(abs(tr[k] - centres[k]) for k in tr)
    if off_centre > 2 * SPAN:
        raise meas.MeasureError(f"a trip point lies {off_centre*1e3:.2f} mV from its first estimate")

    weights = [tr[64 ^ 1 << b] - tr[64] for b in range(model.BITS - 1)] + [tr[64] - tr[0]]
    low_scale = (tr[63] - tr[0]) / sum(weights[:-1])
    shift = weights[0] / 2
    mode = tr["cal"] - (tr[64] - shift)
    su, rel_w, rel_l, rel_vt = unit_sigma(switched, sizes["unit_w"], sizes["unit_l"])
    p = model.Params(
        terms=terms(found, sens), weights_mv=tuple(w * 1e3 for w in weights),
        fingers=sizes["fingers"], unit_sigma=su, shift_mv=shift * 1e3, sigma_n_mv=sigma_n,
        mode_mv=mode * 1e3, offset_mv=tr[64] * 1e3, low_scale=low_scale)
    lines = [f"i_over_gm_mv = {i_over_gm:.3f}", f"g1 = {gain:.4f}",
             f"unit_w_um = {sizes['unit_w']:.3f}", f"unit_l_um = {sizes['unit_l']:.3f}",
             f"msb_fingers = {sizes['fingers'][-1]}",
             f"integration_ns = {figure(noise, 'integration_ns'):.4f}",
             f"interp_off_centre_mv = {off_centre*1e3:.4f}",
             f"unit_charge_fc = {abs(switched['nom'])*1e15:.4f}",
             f"unit_sigma_w_pct = {rel_w*100:.3f}", f"unit_sigma_l_pct = {rel_l*100:.3f}",
             f"unit_sigma_vt_pct = {rel_vt*100:.3f}",
             f"latch_trip_mv = {(centres[64] + latch_trip)*1e3:.4f}",
             f"sens_curvature_mv = {curvature*1e3:.4f}"]
    for name, (_, instances) in found.items():
        key = name.replace(".", "_")
        lines.append(f"area_{key}_um2 = {sum(m * w * l for _, w, l, m in instances):.4f}")
    return p, lines


def term_name(t):
    return t.name.replace(".", "_")


def parameter_lines(p):
    w = np.asarray(p.weights_mv)
    steps = [model.transfer(w, c + 1, p.low_scale) - model.transfer(w, c, p.low_scale)
             for c in range(127)]
    lines = []
    for t in p.terms:
        key = term_name(t)
        lines += [f"sens_vt_{key} = {t.vt:.4f}", f"sigma_vt_{key}_mv = {t.sigma_vt_mv:.4f}",
                  f"sens_beta_{key}_mv = {t.beta_mv:.3f}", f"sigma_beta_{key}_pct = {t.sigma_beta*100:.4f}",
                  f"term_vt_{key}_mv = {abs(t.vt * t.sigma_vt_mv):.4f}",
                  f"term_beta_{key}_mv = {abs(t.beta_mv * t.sigma_beta):.4f}"]
    sigma = model.raw_sigma(p)
    range_pos, range_neg = float(w[:-1].sum()), float(w[-1])
    above, below = model.beyond_range_ppm(p.offset_mv, sigma, range_pos, range_neg)
    lines += [f"trim_imbalance_sigma_mv = {model.trim_sigma(p):.4f}",
              f"raw_sigma_mv = {sigma:.4f}", f"offset_mv = {p.offset_mv:.4f}"]
    lines += [f"w{b}_mv = {w[b]:.4f}" for b in range(model.BITS)]
    lines += [f"range_pos_mv = {range_pos:.4f}", f"range_neg_mv = {range_neg:.4f}",
              f"tail_above_ppm = {above:.4g}", f"tail_below_ppm = {below:.4g}",
              f"range_tail_ppm = {above + below:.4g}",
              f"low_scale = {p.low_scale:.5f}", f"step_63_64_mv = {steps[63]:.4f}",
              f"step_max_mv = {max(abs(s) for s in steps):.4f}",
              f"unit_sigma_pct = {p.unit_sigma*100:.4f}", f"shift_mv = {p.shift_mv:.4f}",
              f"sigma_n_mv = {p.sigma_n_mv:.4f}", f"mode_term_mv = {p.mode_mv:.4f}"]
    return lines


def yield_lines(p, d):
    samples, codes, residuals, y = model.run(p)
    np.savetxt(os.path.join(d, "residuals_mv.txt"), residuals, fmt="%.5f")
    worst = int(np.argmax(np.abs(residuals)))
    return [f"draws_raw_sigma_mv = {np.std(samples.raw_mv):.4f}",
            f"codes_min = {codes.min()}", f"codes_max = {codes.max()}",
            f"residual_worst_mv = {residuals[worst]:.4f}",
            f"draws_failed = {int(np.sum(~(np.abs(residuals) <= model.LIMIT_MV)))}",
            f"samples = {len(residuals)}",
            f"yield_pct = {y:.2f}"] + recalibration_lines(samples, codes, residuals, p, d)


def recalibration_lines(samples, codes, residuals, p, d):
    """The same draws calibrated again with vote noise of their own."""
    codes_again, residuals_again = model.calibrate_all(samples, p, run=2)
    np.savetxt(os.path.join(d, "recalibration.txt"),
               np.column_stack([codes, residuals, codes_again, residuals_again]),
               fmt=["%d", "%.5f", "%d", "%.5f"], header="code residual_mv code_again residual_again_mv")
    try:
        recal = model.recalibration(codes, residuals, codes_again, residuals_again)
    except ValueError as e:
        raise meas.MeasureError(f"recalibration: {e}")
    lines = [f"residual_rms_mv = {np.sqrt(np.mean(residuals ** 2)):.4f}",
             f"recal_draws_failed = {int(np.sum(~(np.abs(residuals_again) <= model.LIMIT_MV)))}",
             f"recal_codes_differ = {recal.differ}",
             f"recal_differ_pct = {recal.differ_pct:.2f}",
             f"recal_change_rms_mv = {recal.change_rms_mv:.4f}",
             f"recal_change_max_mv = {recal.change_max_mv:.4f}",
             f"recal_code_change_max = {recal.code_change_max}",
             f"recal_column_noise_mv = {recal.column_noise_mv:.4f}"]
    if recal.differ:
        lines.append(f"recal_change_rms_differ_mv = {recal.change_rms_differ_mv:.4f}")

    # expected over the vote noise, same draws
    try:
        differ, mean, var = model.expected_recalibration(samples, p)
    except ValueError as e:
        raise meas.MeasureError(f"recalibration: {e}")
    lines += [f"recal_expected_differ_pct = {100 * np.mean(differ):.2f}",
              f"recal_expected_column_noise_mv = {np.sqrt(np.mean(var)):.4f}",
              f"recal_column_noise_max_mv = {np.sqrt(np.max(var)):.4f}",
              f"recal_mean_offset_rms_mv = {np.sqrt(np.mean(mean ** 2)):.4f}"]
    return lines


def main():
    header, netlist, d = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    try:
        p, lines = measure(header, netlist, d, vdd)
        lines += parameter_lines(p) + yield_lines(p, d)
    except meas.MeasureError as e:
        raise SystemExit(f"model: {e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
