"""Tests of the bench measurements (benches/shutcal_meas.py, benches/calibrate.py).

Each builds a signal with a known answer, tight enough that a factor of 2, a
swapped edge or a swapped sign fails; picks of a worst are tried with unequal
values in both orders; missing or garbled inputs must raise.
"""
import os
import sys

import numpy as np
import pytest

import shutcal_meas as m
import calibrate as cal

VDD, TPER, TCLK0 = 1.2, 4e-9, 1e-9


def write_plan(d, **kv):
    with open(os.path.join(d, "plan.txt"), "w") as f:
        for k, v in kv.items():
            vals = v if isinstance(v, (list, tuple)) else [v]
            f.write(k + " " + " ".join(repr(float(x)) for x in vals) + "\n")


def write_wave(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data)


def square(t, t0, tper, high=VDD, duty=0.5, edge=50e-12):
    """A clock of period tper whose rising 50% points are t0 + k tper."""
    ph = np.mod(t - t0 + edge / 2, tper)
    y = np.where(ph < edge, ph / edge, np.where(ph < duty * tper, 1.0,
                 np.where(ph < duty * tper + edge, 1 - (ph - duty * tper) / edge, 0.0)))
    return high * y


# ---- plan and wave files ----

def test_plan_garbled_line_fails(tmp_path):
    p = tmp_path / "plan.txt"
    p.write_text("vdd 1.2\ntper four\n")
    with pytest.raises(m.MeasureError):
        m.read_plan(str(p))


def test_plan_missing_and_empty_key_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_plan(str(tmp_path / "nothing.txt"))
    p = tmp_path / "plan.txt"
    p.write_text("vdd\n")
    with pytest.raises(m.MeasureError):
        m.read_plan(str(p))


def test_wave_missing_vector_and_garbled_fail(tmp_path):
    p = tmp_path / "w"
    write_wave(str(p), {"time": np.arange(4.0), "v(q)": np.zeros(4)})
    with pytest.raises(m.MeasureError):
        m.read_wave(str(p), ["time", "v(qff)"])
    p.write_text("time v(q)\n0 1\n1 x\n")
    with pytest.raises(m.MeasureError):
        m.read_wave(str(p))
    p.write_text("time v(q)\n0 1 2\n")
    with pytest.raises(m.MeasureError):
        m.read_wave(str(p))
    with pytest.raises(m.MeasureError):
        m.read_wave(str(tmp_path / "none"))


def test_crossings_direction_and_time():
    t = np.linspace(0, 10, 101)
    y = np.where(t < 5, t, 10 - t)          # up to 5 at t = 5, then down
    up = m.crossings(t, y, 2.0, rising=True)
    down = m.crossings(t, y, 2.0, rising=False)
    assert up == pytest.approx([2.0], abs=1e-9)
    assert down == pytest.approx([8.0], abs=1e-9)


# ---- function bench ----

def function_case(tmp_path, levels, q_of_level, ready_edge=58, ndec=16, ff_delay=0.2e-9,
                  ff_of_q=lambda v: v):
    t = np.arange(0, TCLK0 + (62 + ndec + 2) * TPER, 10e-12)
    clk = square(t, TCLK0, TPER)
    ready = np.where(t > TCLK0 + ready_edge * TPER + 5e-12, VDD, 0.0)
    q = np.zeros_like(t)
    for j in range(ndec):
        te = TCLK0 + (62 + j) * TPER
        val = q_of_level(levels[j % len(levels)])
        q = np.where((t >= te + 0.8e-9) & (t < te + TPER + 0.8e-9), val, q)
    qff = np.zeros_like(t)
    for j in range(ndec):
        te = TCLK0 + (62 + j + 1) * TPER
        qff = np.where((t >= te + ff_delay) & (t < te + TPER + ff_delay),
                       ff_of_q(np.interp(te - 0.1e-9, t, q)), qff)
    code = 76
    cols = {"time": t, "v(clk)": clk, "v(q)": q, "v(qff)": qff, "v(ready)": ready}
    for b in range(7):
        cols[f"v(ta{b})"] = np.full_like(t, VDD * ((code >> b) & 1))
    write_wave(str(tmp_path / "wave.txt"), cols)
    write_plan(str(tmp_path), vdd=VDD, tper=TPER, tclk0=TCLK0,
               trel=TCLK0 + 8.6 * TPER, k0=62, ndec=ndec, vth=0.008, levels=levels)


LEVELS = [2e-3, -800e-3, 10e-3, -2e-3, 100e-3, -10e-3, 800e-3, -100e-3]


def figure(lines, name):
    for line in lines:
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {lines}")


def test_function_right_decisions(tmp_path):
    function_case(tmp_path, LEVELS, lambda lv: VDD if lv > 0 else 0.0)
    lines = m.function_figures(str(tmp_path))
    assert figure(lines, "wrong_decisions") == 0
    assert figure(lines, "code") == 76
    # reset released after edge 8, ready set by edge 58: edges 9 .. 58
    assert figure(lines, "ready_cycles") == 50


def test_function_swapped_sign_is_all_wrong(tmp_path):
    function_case(tmp_path, LEVELS, lambda lv: 0.0 if lv > 0 else VDD)
    assert figure(m.function_figures(str(tmp_path)), "wrong_decisions") == 16


def test_function_unresolved_counts_wrong(tmp_path):
    # the +2 mV decisions sit at mid-rail: two of sixteen
    function_case(tmp_path, LEVELS, lambda lv: VDD / 2 if lv == 2e-3 else (VDD if lv > 0 else 0.0))
    assert figure(m.function_figures(str(tmp_path)), "wrong_decisions") == 2


def test_function_slow_flip_flop_is_no_wrong_decision(tmp_path):
    # Q settles 0.6 ns after the edge, as the flip-flop does near 0.95 V
    function_case(tmp_path, LEVELS, lambda lv: VDD if lv > 0 else 0.0, ff_delay=0.6e-9)
    assert figure(m.function_figures(str(tmp_path)), "wrong_decisions") == 0


def test_function_flip_flop_capturing_the_wrong_value_counts(tmp_path):
    function_case(tmp_path, LEVELS, lambda lv: VDD if lv > 0 else 0.0,
                  ff_of_q=lambda v: VDD - v)
    assert figure(m.function_figures(str(tmp_path)), "wrong_decisions") == 16


def test_function_never_ready_counts_all_wrong(tmp_path):
    function_case(tmp_path, LEVELS, lambda lv: VDD if lv > 0 else 0.0, ready_edge=10_000)
    assert figure(m.function_figures(str(tmp_path)), "wrong_decisions") == 16


# ---- delay bench ----

def delay_wave(path, d_rise, d_fall, clk_delay=30e-12, follow=True):
    t = np.arange(0, TCLK0 + 6 * TPER, 2e-12)
    clk = square(t, TCLK0 + clk_delay, TPER)
    q = np.zeros_like(t)
    for k, bit in enumerate(m.DELAY_PATTERN):
        tc = TCLK0 + clk_delay + k * TPER
        if not follow and k >= 2:
            bit = 0
        dly = d_rise if bit else d_fall
        q = np.where(t >= tc + dly, VDD * bit, q)
    # 20 ps edges centred on the 50% point
    q = np.convolve(q, np.ones(10) / 10, mode="same")
    write_wave(path, {"time": t, "v(clk)": clk, "v(q)": q})


def test_delay_known_and_worst_in_both_orders(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, codes=[0, 64],
               trip_c0=[-0.04, 1], trip_c64=[0.0003, 1])
    delay_wave(os.path.join(d, "delay_c0"), 0.80e-9, 0.60e-9)
    delay_wave(os.path.join(d, "delay_c64"), 0.70e-9, 1.10e-9)
    assert figure(m.delay_figures(d), "delay_ns") == pytest.approx(1.10, abs=0.01)
    delay_wave(os.path.join(d, "delay_c0"), 0.70e-9, 1.10e-9)
    delay_wave(os.path.join(d, "delay_c64"), 0.80e-9, 0.60e-9)
    assert figure(m.delay_figures(d), "delay_ns") == pytest.approx(1.10, abs=0.01)


def test_delay_no_toggle_fails_the_row(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, codes=[64], trip_c64=[0.0003, 1])
    delay_wave(os.path.join(d, "delay_c64"), 0.8e-9, 0.6e-9, follow=False)
    assert figure(m.delay_figures(d), "delay_ns") >= 1000


def test_delay_trip_outside_bracket_fails_the_row(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, codes=[64], trip_c64=[0.15, 0])
    assert figure(m.delay_figures(d), "delay_ns") >= 1000


def test_delay_curve_known_per_overdrive(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, overdrives=[1e-3, 10e-3], trip=[0.0003, 1])
    delay_wave(os.path.join(d, "delay_od0"), 0.90e-9, 1.20e-9)
    delay_wave(os.path.join(d, "delay_od1"), 0.50e-9, 0.40e-9)
    lines = m.delay_curve_figures(d)
    assert figure(lines, "delay_od0_ns") == pytest.approx(1.20, abs=0.01)
    assert figure(lines, "delay_od1_ns") == pytest.approx(0.50, abs=0.01)


def test_delay_curve_no_toggle_or_missing_fails(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, overdrives=[1e-3, 10e-3], trip=[0.0003, 1])
    delay_wave(os.path.join(d, "delay_od0"), 0.9e-9, 1.2e-9, follow=False)
    with pytest.raises(m.MeasureError):
        m.delay_curve_figures(d)
    delay_wave(os.path.join(d, "delay_od0"), 0.9e-9, 1.2e-9)
    with pytest.raises(m.MeasureError):
        m.delay_curve_figures(d)


# ---- energy bench ----

def energy_case(d, current, alternate=True):
    t = np.arange(0, TCLK0 + 18 * TPER + 0.2e-9, 10e-12)
    q = np.zeros_like(t)
    for k in range(18):
        te = TCLK0 + k * TPER
        bit = k % 2 if alternate else 1
        q = np.where(t >= te + 0.8e-9, VDD * bit, q)
    write_wave(os.path.join(d, "energy"), {"time": t, "v(clk)": square(t, TCLK0, TPER),
                                           "v(q)": q, "i(v_vdd)": np.full_like(t, current)})
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, trip=[0.0003, 1], first=2, count=16)


def test_energy_known_answer(tmp_path):
    # -10 uA out of the source for 4 ns at 1.2 V: 48 fJ a decision
    energy_case(str(tmp_path), -10e-6)
    assert figure(m.energy_figures(str(tmp_path)), "energy_fj") == pytest.approx(48.0, rel=1e-3)


def test_energy_without_alternation_fails(tmp_path):
    energy_case(str(tmp_path), -10e-6, alternate=False)
    assert figure(m.energy_figures(str(tmp_path)), "energy_fj") >= 1e6


# ---- trim bench ----

def test_trip_by_interpolation_known_and_sign():
    # d falls from +20 mV at -3 mV to -40 mV at +3 mV: zero at -1 mV
    assert m.trip_by_interpolation(-3e-3, 0.02, 3e-3, -0.04) == pytest.approx(-1e-3, abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.trip_by_interpolation(-3e-3, -0.04, 3e-3, 0.02)      # wrong sign of gain
    with pytest.raises(m.MeasureError):
        m.trip_by_interpolation(3e-3, 0.02, -3e-3, -0.04)      # levels swapped


def test_stage1_difference_at_level():
    t = np.linspace(0, 4e-9, 4001)
    te = 1e-9
    # both fall from vdd at 1 V/ns after te, dip 10% faster
    dip = np.where(t < te, VDD, VDD - 1.1e9 * (t - te))
    din = np.where(t < te, VDD, VDD - 0.9e9 * (t - te))
    w = {"time": t, "v(x_dut.xco.dip)": dip, "v(x_dut.xco.din)": din}
    # mean falls at 1 V/ns: reaches 0.72 V 0.48 ns after te; dip - din = -0.2 * 0.48 = -0.096 V
    assert m.stage1_difference(w, VDD, te, TPER) == pytest.approx(-0.096, abs=1e-4)


GAIN_CODES = (32, 64, 96, 127)


def trim_schedule(ncode=128, gain_codes=GAIN_CODES):
    """Rows (run, decision, code, level, role) as benches/trim.sp writes them."""
    rows = [(1, 0, 0, 3e-3, 2), (1, 1, 0, 3e-3, 1), (1, 2, 1, 3e-3, 1), (0, 0, 0, -3e-3, 2)]
    k = 1
    for c in range(ncode):
        rows.append((0, k, c, -3e-3 if c < 2 else -1e-3, 0))
        k += 1
        if c in gain_codes:
            rows.append((0, k, c, -4e-3, 1))
            k += 1
    return rows


def write_schedule(d, rows, header="run decision code level role"):
    with open(os.path.join(d, "schedule"), "w") as f:
        f.write(header + "\n")
        for r in rows:
            f.write(" ".join(repr(float(x)) for x in r) + "\n")


def known_trips(ncode=128, big=(100, 1.2e-3)):
    """0.75 mV steps with one step of big[1] after code big[0]."""
    steps = np.full(ncode - 1, 0.75e-3)
    steps[big[0]] = big[1]
    return np.concatenate(([0.0], np.cumsum(steps))) - 48e-3


def gain_of(code):
    """G1 of a code, linear in code so that interpolation between gain codes is exact."""
    return -4.0 - 0.004 * (code - 64)


def trim_case(d, trips, rows=None, gain=gain_of, t_step=20e-12):
    """Sweep waves whose dip - din at each read is G1 (level - trip)."""
    rows = trim_schedule() if rows is None else rows
    write_schedule(d, rows)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, ncode=len(trips),
               trip_c0=[trips[0], 1], trip_c63=[trips[63], 1], trip_c64=[trips[64], 1],
               trip_c127=[trips[127], 1])
    for run in (0, 1):
        mine = [r for r in rows if r[0] == run]
        t = np.arange(0, TCLK0 + len(mine) * TPER, t_step)
        k = np.clip(np.floor((t - TCLK0) / TPER).astype(int), 0, len(mine) - 1)
        # the mean falls from vdd after each edge, 0.6 vdd 0.5 ns later
        ph = np.clip(t - TCLK0 - k * TPER, 0, None)
        cm = np.where(ph < TPER / 2, VDD - 0.48 / 0.5e-9 * ph, VDD)
        diff = np.array([gain(r[2]) * (r[3] - trips[r[2]]) for r in mine])[k]
        write_wave(os.path.join(d, f"sweep_{run}"),
                   {"time": t, "v(x_dut.xco.dip)": cm + diff / 2, "v(x_dut.xco.din)": cm - diff / 2})


def test_trim_sweep_known_steps_in_both_orders(tmp_path):
    d = str(tmp_path)
    trips = known_trips(big=(100, 1.2e-3))
    trips[0] -= 0.4e-3                                  # the step 0/1 1.15 mV
    trim_case(d, trips)
    _, t_fast = m.trim_transfer(d)
    assert t_fast == pytest.approx(trips - trips[64], abs=1e-9)
    lines = m.trim_figures(d)
    assert figure(lines, "step_max_mv") == pytest.approx(1.2, abs=1e-4)
    assert figure(lines, "step_end_low_mv") == pytest.approx(1.15, abs=1e-4)
    assert figure(lines, "range_neg_mv") == pytest.approx(48.4, abs=1e-4)
    trips = known_trips(big=(5, 1.15e-3))
    trips[0] -= 0.45e-3                                 # the step 0/1 1.2 mV
    trim_case(d, trips)
    assert figure(m.trim_figures(d), "step_max_mv") == pytest.approx(1.2, abs=1e-4)


def test_trim_sweep_gain_of_the_wrong_sign_fails(tmp_path):
    d = str(tmp_path)
    trim_case(d, known_trips(), gain=lambda code: -gain_of(code))
    with pytest.raises(m.MeasureError):
        m.trim_transfer(d)


def test_trim_schedule_garbled_or_missing_fails(tmp_path):
    d = str(tmp_path)
    trim_case(d, known_trips())
    m.trim_transfer(d)
    bad = {
        "header": dict(header="run decision code volts role"),
        "code missing": dict(rows=[r for r in trim_schedule() if not (r[0] == 0 and r[2] == 50)]),
        "gain apart from its main": dict(rows=trim_schedule(gain_codes=(32, 96, 127)) +
                                         [(0, 132, 64, -4e-3, 1)]),
        "no gain at the top": dict(rows=trim_schedule(gain_codes=(32, 64, 96))),
        "second warm-up": dict(rows=[r if r[:2] != (0, 7) else (0, 7, 6, -1e-3, 2)
                                     for r in trim_schedule()]),
    }
    for why, case in bad.items():
        write_schedule(d, case.get("rows", trim_schedule()), case.get("header",
                       "run decision code level role"))
        with pytest.raises(m.MeasureError):
            m.trim_transfer(d)
            pytest.fail(why)
    write_schedule(d, trim_schedule())
    with open(os.path.join(d, "schedule"), "a") as f:
        f.write("0 136 12 x 0\n")
    with pytest.raises(m.MeasureError):
        m.trim_transfer(d)
    write_schedule(d, trim_schedule())
    os.remove(os.path.join(d, "sweep_1"))
    with pytest.raises(m.MeasureError):
        m.trim_transfer(d)
    os.remove(os.path.join(d, "schedule"))
    with pytest.raises(m.MeasureError):
        m.trim_transfer(d)


# ---- noise bench ----

def one_pole_density(path, s0, g0, f_pole, f_stop):
    """White output density s0 (A/sqrt(Hz)) behind a one-pole gain g0 (A/V).

    The input-referred density s0/|G| rises above the pole, as stage 1's does.
    """
    f = np.logspace(3, np.log10(f_stop), 2001)
    gain = g0 / np.sqrt(1 + (f / f_pole) ** 2)
    out = np.full_like(f, s0)
    write_wave(path, {"frequency": f, "onoise_spectrum": out, "inoise_spectrum": out / gain})


def noise_case(d, t_int, **density):
    t = np.linspace(0, 4e-9, 8001)
    ck = square(t, 1e-9, TPER)
    # the mean falls at 0.48 V / t_int: 0.6 vdd after t_int
    fall = np.where(t < 1e-9, VDD, VDD - 0.48 / t_int * (t - 1e-9))
    write_wave(os.path.join(d, "integ"), {"time": t, "v(x_dut.ck)": ck,
                                          "v(x_dut.xco.dip)": fall, "v(x_dut.xco.din)": fall})
    write_plan(d, vdd=VDD, tper=TPER, tclk0=1e-9, ipair=40e-6)
    one_pole_density(os.path.join(d, "density"), **density)


def test_noise_white_output_known_answer_at_two_stops(tmp_path):
    # s0 = 8 pA/sqrt(Hz), G0 = 1 mS, pole 1 GHz, T = 0.26 ns:
    # sqrt(S0 / (2 T)) / G0 = 0.351 mV, whatever the stop; the input-referred
    # integral grows with the stop (about 1.0 mV to 20 GHz, 3.0 mV to 200 GHz)
    t_int, s0, g0 = 0.26e-9, 8e-12, 1e-3
    known = s0 / np.sqrt(2 * t_int) / g0
    for f_stop in (20e9, 200e9):
        d = tmp_path / f"stop{f_stop:g}"
        d.mkdir()
        noise_case(str(d), t_int, s0=s0, g0=g0, f_pole=1e9, f_stop=f_stop)
        lines = m.noise_figures(str(d))
        assert figure(lines, "noise_mv") == pytest.approx(known * 1e3, rel=0.02)
        assert figure(lines, "integration_ns") == pytest.approx(0.26, abs=0.005)
        assert figure(lines, "gain_lf_us") == pytest.approx(1000, rel=1e-3)
        # I/gm = 40 uA / 1 mS
        assert figure(lines, "pair_i_over_gm_mv") == pytest.approx(40, rel=1e-3)


def test_noise_without_pair_current_fails(tmp_path):
    d = str(tmp_path)
    noise_case(d, 0.26e-9, s0=8e-12, g0=1e-3, f_pole=1e9, f_stop=20e9)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=1e-9)
    with pytest.raises(m.MeasureError):
        m.noise_figures(d)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=1e-9, ipair=0.0)
    with pytest.raises(m.MeasureError):
        m.noise_figures(d)


def test_window_noise_scales_with_window_and_gain():
    f = np.logspace(3, 12, 4001)
    out = np.full_like(f, 10e-12)
    sig = m.window_noise(f, out, 1e-3, 0.5e-9)
    assert sig == pytest.approx(10e-12 / np.sqrt(2 * 0.5e-9) / 1e-3, rel=0.02)
    assert m.window_noise(f, out, 1e-3, 1e-9) == pytest.approx(sig / np.sqrt(2), rel=0.02)
    assert m.window_noise(f, out, 2e-3, 0.5e-9) == pytest.approx(sig / 2, rel=1e-6)


def test_window_noise_short_or_garbled_sweep_fails():
    with pytest.raises(m.MeasureError):
        m.window_noise([1e3, 1e2], [1e-12, 1e-12], 1e-3, 1e-9)
    with pytest.raises(m.MeasureError):
        m.window_noise([1e3, 1e12], [1e-12, -1e-12], 1e-3, 1e-9)
    with pytest.raises(m.MeasureError):
        m.window_noise([1e3, 1e9], [1e-12, 1e-12], 1e-3, 1e-9)         # stops at 1/T
    with pytest.raises(m.MeasureError):
        m.window_noise([1e3, 1e12], [1e-12, 1e-12], 0.0, 1e-9)


def test_low_frequency_gain_needs_a_flat_start():
    f = np.logspace(3, 11, 161)
    gain = 1e-3 / np.sqrt(1 + (f / 1e9) ** 2)
    assert m.low_frequency_gain(f, 1e-12 * gain, np.full_like(f, 1e-12)) == pytest.approx(1e-3, rel=1e-6)
    f = np.logspace(9, 11, 41)                                          # starts at the pole
    gain = 1e-3 / np.sqrt(1 + (f / 1e9) ** 2)
    with pytest.raises(m.MeasureError):
        m.low_frequency_gain(f, 1e-12 * gain, np.full_like(f, 1e-12))


def test_read_density_known_missing_and_garbled(tmp_path):
    p = str(tmp_path / "density")
    write_wave(p, {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([2e-12, 5e-12]),
                   "inoise_spectrum": np.array([2e-9, 5e-9])})
    f, out, inp = m.read_density(p)
    assert list(f) == [1e3, 1e6] and list(out) == [2e-12, 5e-12] and list(inp) == [2e-9, 5e-9]
    with pytest.raises(m.MeasureError):
        m.read_density(str(tmp_path / "absent"))
    write_wave(p, {"frequency": np.array([1e3]), "inoise_spectrum": np.array([2e-9])})
    with pytest.raises(m.MeasureError):
        m.read_density(p)                                          # no output density
    write_wave(p, {"frequency": np.array([1e3]), "inoise_spectrum": np.array([2e-9]),
                   "onoise_spectrum": np.array([2e-12])})
    with pytest.raises(m.MeasureError):
        m.read_density(p)                                          # columns swapped
    with open(p, "w") as fh:
        fh.write("frequency onoise_spectrum inoise_spectrum\n1e3 2e-12 x\n")
    with pytest.raises(m.MeasureError):
        m.read_density(p)                                          # garbled number


def test_noise_without_density_fails(tmp_path):
    d = str(tmp_path)
    noise_case(d, 0.26e-9, s0=8e-12, g0=1e-3, f_pole=1e9, f_stop=20e9)
    os.remove(os.path.join(d, "density"))
    with pytest.raises(m.MeasureError):
        m.noise_figures(d)


def test_integration_time_known():
    t = np.linspace(0, 4e-9, 4001)
    ck = square(t, 1e-9, TPER)
    fall = np.where(t < 1e-9, VDD, VDD - 1e9 * (t - 1e-9))
    w = {"time": t, "v(x_dut.ck)": ck, "v(x_dut.xco.dip)": fall, "v(x_dut.xco.din)": fall}
    # 0.6 vdd = 0.72 V reached 0.48 ns after the ck edge
    assert m.integration_time(w, VDD) == pytest.approx(0.48e-9, abs=5e-12)


# ---- calibrate: votes ----

def test_votes_disagreed_counts_minorities():
    kw0, votes = 9, 5
    t = np.arange(0, TCLK0 + 62 * TPER, 20e-12)
    q = np.zeros_like(t)
    minority = {6: 1, 3: 2}                  # bit -> minority votes planted
    for i in range(7):
        b = 6 - i
        w = kw0 + i * (votes + 2)
        for j in range(1, votes + 1):
            bit = 1 if j <= minority.get(b, 0) else 0
            te = TCLK0 + (w + j) * TPER
            q = np.where((t >= te + 0.8e-9) & (t < te + TPER + 0.8e-9), VDD * bit, q)
    wave = {"time": t, "v(q)": q}
    plan = {"vdd": [VDD], "tper": [TPER], "tclk0": [TCLK0], "kw0": [kw0], "votes": [votes]}
    assert cal.votes_disagreed(wave, plan) == 3


def test_votes_unresolved_fails():
    t = np.arange(0, TCLK0 + 62 * TPER, 20e-12)
    wave = {"time": t, "v(q)": np.full_like(t, VDD / 2)}
    plan = {"vdd": [VDD], "tper": [TPER], "tclk0": [TCLK0], "kw0": [9], "votes": [5]}
    with pytest.raises(m.MeasureError):
        cal.votes_disagreed(wave, plan)


# ---- calibrate: the found code under the override ----

def test_final_code_needs_the_override_to_apply_it():
    assert cal.final_code({"code_end": [59, 1.32], "code_applied": [59]}) == 59
    # the 5 mV residual of a sample whose raw offset is 5.2 mV, if code 64 stayed on
    with pytest.raises(m.MeasureError):
        cal.final_code({"code_end": [59, 1.32], "code_applied": [64]})
    with pytest.raises(m.MeasureError):
        cal.final_code({"code_end": [59, 1.32]})
    with pytest.raises(m.MeasureError):
        cal.final_code({"code_applied": [59]})


# ---- calibrate: this sample's weights and votes for the model's replay ----

def transfer_plan(up, down, carry, offset=2e-3, bad=None):
    """Trip points at 64, 65 and weight_codes() of a transfer with these weights."""
    trips = {64: offset, 65: offset + up[0], 63: offset - carry}
    for k in range(1, 6):
        trips[64 | (1 << k)] = offset + up[k]
    for k in range(6):
        trips[63 ^ (1 << k)] = offset - carry - down[k]
    return {f"trip_norm_{c}": [t, 0 if c == bad else 1] for c, t in trips.items()}


UP = [0.54e-3 * (1 << k) * (1 - 0.01 * k) for k in range(6)]
DOWN = [0.53e-3 * (1 << k) for k in range(6)]


def test_sample_weights_known_each_half():
    trip64, carry, up, down = cal.sample_weights(transfer_plan(UP, DOWN, 0.5e-3))
    assert (trip64, carry) == pytest.approx((2e-3, 0.5e-3))
    assert up == pytest.approx(UP) and down == pytest.approx(DOWN)
    # up from 64 by the upper weights, down from 63 by the lower ones
    assert cal.shift(96, carry, up, down) == pytest.approx(UP[5])
    assert cal.shift(63, carry, up, down) == pytest.approx(-0.5e-3)
    assert cal.shift(31, carry, up, down) == pytest.approx(-0.5e-3 - DOWN[5])
    assert cal.shift(0, carry, up, down) == pytest.approx(-0.5e-3 - sum(DOWN))
    assert cal.shift(127, carry, up, down) == pytest.approx(sum(UP))


def test_sample_weights_outside_bracket_or_missing_fails():
    with pytest.raises(m.MeasureError):
        cal.sample_weights(transfer_plan(UP, DOWN, 0.5e-3, bad=55))
    plan = transfer_plan(UP, DOWN, 0.5e-3)
    del plan["trip_norm_63"]
    with pytest.raises(m.MeasureError):
        cal.sample_weights(plan)


def test_sample_weights_one_half():
    plan = transfer_plan(UP, DOWN, 0.5e-3)
    upper = {k: v for k, v in plan.items() if int(k.split("_")[-1]) >= 64}
    trip64, carry, up, down = cal.sample_weights(upper)
    assert trip64 == pytest.approx(2e-3) and up == pytest.approx(UP)
    assert carry is None and down is None
    assert cal.shift(64, carry, up, down) == 0.0
    assert cal.shift(96, carry, up, down) == pytest.approx(UP[5])
    with pytest.raises(m.MeasureError):
        cal.shift(63, carry, up, down)
    lower = {k: v for k, v in plan.items() if int(k.split("_")[-1]) <= 65}
    trip64, carry, up, down = cal.sample_weights(lower)
    assert carry == pytest.approx(0.5e-3) and down == pytest.approx(DOWN) and up is None
    assert cal.shift(31, carry, up, down) == pytest.approx(-0.5e-3 - DOWN[5])
    with pytest.raises(m.MeasureError):
        cal.shift(65, carry, up, down)


def test_sample_weights_half_garbled_or_none_fails():
    plan = transfer_plan(UP, DOWN, 0.5e-3)
    del plan["trip_norm_72"]                       # one code of the upper half missing
    with pytest.raises(m.MeasureError):
        cal.sample_weights(plan)
    only = {k: v for k, v in transfer_plan(UP, DOWN, 0.5e-3).items()
            if k in ("trip_norm_64", "trip_norm_65")}
    with pytest.raises(m.MeasureError):
        cal.sample_weights(only)


def test_first_bit_median_is_the_models_first_decision():
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                    "model"))
    import shutcal_model as model
    noise = np.zeros(cal.K_READY + 2)
    votes_at = [cal.K_W0 + j for j in range(1, cal.VOTES + 1)]
    noise[votes_at] = [0.3e-3, -0.2e-3, 0.1e-3, 0.5e-3, -0.4e-3]
    med = cal.first_bit_median(noise)
    assert med == pytest.approx(0.1e-3)
    ideal_up = [0.5e-3 * (1 << k) for k in range(6)]
    ideal_down = list(ideal_up)
    vn = [x * 1e3 for x in cal.vote_noise(noise)]
    for cal64, above in ((med - 20e-6, True), (med + 20e-6, False)):
        code = model.sar(lambda c: (cal64 + cal.shift(c, 0.5e-3, ideal_up, ideal_down)) * 1e3,
                         vn, votes=cal.VOTES)
        assert (code >= 64) == above


def test_half_blocks_measure_the_models_half():
    noise = np.zeros(cal.K_READY + 2)
    noise[[cal.K_W0 + j for j in range(1, cal.VOTES + 1)]] = [1e-3, 2e-3, 3e-3, 4e-3, 5e-3]
    text = cal.half_blocks(1.2, noise)
    first, second = text.split("if tcal > ")
    assert "if tcal < 3.050000e-03" in first and second.startswith("2.950000e-03")
    assert "trip_norm_96" in first and "trip_norm_63" not in first
    assert "trip_norm_63" in second and "trip_norm_31" in second and "trip_norm_96" not in second


def test_vote_noise_takes_the_votes_edges():
    noise = np.arange(cal.K_READY + 2, dtype=float)      # noise[k] = k: the edge
    votes = cal.vote_noise(noise)
    assert len(votes) == cal.BITS * cal.VOTES
    # bit 6: code written at edge 4, decisions of edges 5 to 9; bit 0 ends at the ready edge - 2
    assert votes[:5] == [5, 6, 7, 8, 9]
    assert votes[5:10] == [12, 13, 14, 15, 16]
    assert votes[-1] == cal.K_READY - 2 == 51


# ---- calibrate: moves of the recalibration rule ----

MOVES = [("move_tp7_v0", 7.0, 1.08), ("move_t0_vp12", -20.0, 1.092)]


def test_move_lines_worst_in_both_orders():
    for a, b in ((0.3e-3, -0.9e-3), (-0.9e-3, 0.3e-3)):
        plan = {"move_tp7_v0": [a, 1], "move_t0_vp12": [b, 1]}
        lines = cal.move_lines(plan, MOVES)
        assert lines[-1] == "residual_drift_mv = 0.9000"


def test_move_outside_bracket_fails_the_row():
    plan = {"move_tp7_v0": [0.1e-3, 1], "move_t0_vp12": [0.0, 0]}
    assert float(cal.move_lines(plan, MOVES)[-1].split("=")[1]) > 1.5


def test_move_missing_or_no_moves_fails():
    with pytest.raises(m.MeasureError):
        cal.move_lines({"move_tp7_v0": [0.1e-3, 1]}, MOVES)
    with pytest.raises(m.MeasureError):
        cal.move_lines({}, [])


# ---- carry bench ----

def carry_plan(d, steps_mv, ok=(1, 1, 1)):
    kv = {"vdd": VDD}
    for (c, step, good) in zip((31, 63, 95), steps_mv, ok):
        lower = (c - 63.5) * 0.8e-3
        kv[f"trip_c{c}"] = [lower, 1]
        kv[f"trip_c{c + 1}"] = [lower + step * 1e-3, good]
    write_plan(d, **kv)


def test_carry_steps_known_and_worst_in_both_orders(tmp_path):
    d = str(tmp_path)
    carry_plan(d, (0.5, 1.2, -1.6))
    lines = m.carry_figures(d)
    assert figure(lines, "step_31_32_mv") == pytest.approx(0.5, abs=1e-4)
    assert figure(lines, "step_63_64_mv") == pytest.approx(1.2, abs=1e-4)
    assert figure(lines, "step_95_96_mv") == pytest.approx(-1.6, abs=1e-4)
    assert figure(lines, "carry_step_max_mv") == pytest.approx(1.6, abs=1e-4)
    carry_plan(d, (1.6, 1.2, 0.5))
    assert figure(m.carry_figures(d), "carry_step_max_mv") == pytest.approx(1.6, abs=1e-4)
    carry_plan(d, (0.5, 0.7, 0.6))
    assert figure(m.carry_figures(d), "carry_step_max_mv") == pytest.approx(0.7, abs=1e-4)


def test_carry_outside_bracket_fails_the_row(tmp_path):
    d = str(tmp_path)
    carry_plan(d, (0.5, 0.7, 0.6), ok=(1, 0, 1))
    assert figure(m.carry_figures(d), "carry_step_max_mv") >= 1000


def test_carry_missing_trip_fails(tmp_path):
    d = str(tmp_path)
    write_plan(d, vdd=VDD, trip_c31=[-0.026, 1], trip_c32=[-0.0255, 1])
    with pytest.raises(m.MeasureError):
        m.carry_figures(d)
    with pytest.raises(m.MeasureError):
        m.carry_figures(str(tmp_path / "absent"))


# ---- history bench ----

def history_wave(path, dip_end, din_end, ck_delay=0.2e-9):
    """dip and din recover towards their end values; ck rises ck_delay after the clk edge."""
    t = np.arange(0, 6.8e-9, 5e-12)
    ck = square(t, TCLK0 + ck_delay, TPER)
    edge = TCLK0 + ck_delay + TPER
    # flat at the end values for 0.3 ns before ck rises, kicked 10 mV up once
    # ck passes 0.3 vdd (ck passes 0.1 vdd 20 ps before its 50% point)
    kick = np.where(t > edge - 10e-12, 0.01, 0.0)
    dip = np.where(t < edge - 0.3e-9, 0.5, dip_end) + kick
    din = np.where(t < edge - 0.3e-9, 0.5, din_end) + kick
    write_wave(path, {"time": t, "v(x_dut.ck)": ck, "v(x_dut.xco.dip)": dip,
                      "v(x_dut.xco.din)": din, "v(q)": np.zeros_like(t)})


def history_case(d, after0, after1, ok=(1, 1)):
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, vpre=0.05,
               trip_after0=[after0, ok[0]], trip_after1=[after1, ok[1]])
    history_wave(os.path.join(d, "wave_after0"), VDD - 8e-3, VDD - 9e-3)
    history_wave(os.path.join(d, "wave_after1"), VDD - 9.5e-3, VDD - 8e-3)


def test_history_known_sign_and_magnitude(tmp_path):
    d = str(tmp_path)
    history_case(d, 0.3e-3, -0.2e-3)
    lines = m.history_figures(d)
    assert figure(lines, "history_mv") == pytest.approx(-0.5, abs=1e-4)
    assert figure(lines, "history_abs_mv") == pytest.approx(0.5, abs=1e-4)
    history_case(d, -0.2e-3, 0.3e-3)
    lines = m.history_figures(d)
    assert figure(lines, "history_mv") == pytest.approx(0.5, abs=1e-4)
    assert figure(lines, "history_abs_mv") == pytest.approx(0.5, abs=1e-4)


def test_history_reads_dip_din_before_the_kick(tmp_path):
    path = str(tmp_path / "w")
    history_wave(path, VDD - 9.5e-3, VDD - 8e-3)
    w = m.read_wave(path)
    dip, din = m.reset_end(w, VDD, TCLK0 + TPER, TPER)
    assert (VDD - dip) * 1e3 == pytest.approx(9.5, abs=0.01)
    assert (VDD - din) * 1e3 == pytest.approx(8.0, abs=0.01)


def test_history_outside_bracket_fails_the_row(tmp_path):
    d = str(tmp_path)
    history_case(d, 0.3e-3, 0.06, ok=(1, 0))
    assert figure(m.history_figures(d), "history_abs_mv") >= 1000


def test_history_missing_wave_or_trip_fails(tmp_path):
    d = str(tmp_path)
    history_case(d, 0.3e-3, -0.2e-3)
    os.remove(os.path.join(d, "wave_after1"))
    with pytest.raises(m.MeasureError):
        m.history_figures(d)
    history_case(d, 0.3e-3, -0.2e-3)
    write_plan(d, vdd=VDD, tper=TPER, tclk0=TCLK0, trip_after0=[0.3e-3, 1])
    with pytest.raises(m.MeasureError):
        m.history_figures(d)


# ---- history2 bench ----

def test_history2_worst_of_both_in_both_orders(tmp_path):
    d = str(tmp_path)
    for a, b in ((0.03e-3, -0.05e-3), (-0.05e-3, 0.03e-3)):
        write_plan(d, trip_after00=[0.1e-3, 1], trip_after10=[0.1e-3 + a, 1],
                   trip_after01=[0.2e-3, 1], trip_after11=[0.2e-3 + b, 1])
        lines = m.history2_figures(d)
        assert figure(lines, "history2_abs_mv") == pytest.approx(0.05, abs=1e-4)
    # the sign: a later trip after a 1 two back is positive
    assert figure(lines, "two_back_after0_mv") == pytest.approx(-0.05, abs=1e-4)


def test_history2_outside_bracket_fails_and_missing_raises(tmp_path):
    d = str(tmp_path)
    write_plan(d, trip_after00=[0.1e-3, 1], trip_after10=[0.1e-3, 0],
               trip_after01=[0.2e-3, 1], trip_after11=[0.2e-3, 1])
    assert figure(m.history2_figures(d), "history2_abs_mv") >= 1
    write_plan(d, trip_after00=[0.1e-3, 1], trip_after10=[0.1e-3, 1], trip_after01=[0.2e-3, 1])
    with pytest.raises(m.MeasureError):
        m.history2_figures(d)


@pytest.mark.parametrize("net, ctl", [
    ([], ["nosuchcommand_x"]),                    # a control-script typo
    ([], ["print v(nosuchnode)"]),                # a vector that is not there
    (["xbad a b nosubckt"], []),                  # a netlist error
])
def test_run_ngspice_fails_on_a_bad_deck(tmp_path, net, ctl):
    bad = "\n".join(["bad deck", "r1 a 0 1k", "v1 a 0 1"] + net + [".control", "op"] + ctl
                    + [".endc", ".end"]) + "\n"
    with pytest.raises(SystemExit, match="probe: ngspice failed in bad"):
        m.run_ngspice(bad, str(tmp_path), "bad", "probe")


def test_run_ngspice_returns_the_log(tmp_path):
    good = "good deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint i(v1)\n.endc\n.end\n"
    text = m.run_ngspice(good, str(tmp_path), "good", "probe")
    assert "i(v1) = -1.00000e-03" in text
    assert os.path.exists(tmp_path / "good.sp")


# ---- calibrate: ready never rose ----

def test_ready_never_rose_fails_ready_and_residual(tmp_path):
    t = np.arange(0, TCLK0 + cal.K_STOP * TPER, 0.1e-9)
    cols = {"time": t, "v(clk)": np.zeros_like(t), "v(q)": np.zeros_like(t),
            "v(ready)": np.zeros_like(t)}
    cols.update({f"v(ta{b})": np.zeros_like(t) for b in range(7)})
    with open(tmp_path / "powerup", "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.6e}" for x in row) + "\n")
    (tmp_path / "plan.txt").write_text(f"vdd {VDD}\ntper {TPER}\ntclk0 {TCLK0}\ntrel {cal.TREL}\n")
    lines = cal.figures(str(tmp_path), trips=False)
    assert figure(lines, "ready_cycles") > 80
    assert figure(lines, "residual_mv") > 1.5
