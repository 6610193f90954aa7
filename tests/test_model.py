# ----------------------------------------------------------------------------
# test_model.py: yield model and the model bench's readers
# ----------------------------------------------------------------------------
import dataclasses
import os
import sys
from math import comb, erf

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import shutcal_model as sm        # noqa: E402
import shutcal_meas as meas       # noqa: E402
import model as bench             # noqa: E402

VDD = 1.2


def ideal(**changes):
    """Design values with binary weights, no trim mismatch, no noise, no mode term."""
    p = dataclasses.replace(sm.design_params(), unit_sigma=0.0, sigma_n_mv=0.0, mode_mv=0.0)
    p = dataclasses.replace(p, shift_mv=p.weights_mv[0] / 2)
    return dataclasses.replace(p, **changes)


def one(raw, p):
    w = np.asarray(p.weights_mv, float)
    return sm.Sample(raw, w, p.shift_mv, p.mode_mv)


# ---- calibration ----

def test_zero_noise_ideal_weights_half_step():
    p = ideal()
    step = p.weights_mv[0]
    samples = sm.draw(p, 500, seed=3)
    codes, res = sm.calibrate_all(samples, p)
    assert np.all(np.abs(samples.raw_mv) < 24)
    assert np.max(np.abs(res)) <= step / 2 + 1e-9
    assert len(set(codes)) > 20


def test_known_code_for_known_offset():
    p = ideal()
    step = p.weights_mv[0]
    # V_trip(c) = raw + (c - 64) step: raw = -10.2 steps is cancelled by code 74,
    # -10.7 steps by code 75 (the shift rounds to the nearest code)
    for raw, code in ((-10.2, 74), (-10.7, 75), (10.2, 54), (10.7, 53)):
        c, r = sm.calibrate(one(raw * step, p), p, np.random.default_rng(0))
        assert c == code
        assert r == pytest.approx((raw + code - 64) * step)


def test_offset_beyond_range_fails():
    p = ideal()
    rng = np.random.default_rng(0)
    res = [sm.calibrate(one(raw, p), p, rng)[1] for raw in (0.0, 30.0, -30.0)]
    assert sm.calibrate(one(30.0, p), p, rng)[0] == 0
    assert sm.calibrate(one(-30.0, p), p, rng)[0] == 127
    assert sm.yield_pct(res) == pytest.approx(100 / 3)


def test_yield_counts_nan_as_failure_and_needs_samples():
    assert sm.yield_pct([0.1, float("nan"), 1.6, -1.4]) == 50.0
    with pytest.raises(ValueError):
        sm.yield_pct([])


def test_sar_on_known_trip_line():
    line = lambda c: 0.5 * (c - 80.3)      # noqa: E731
    assert sm.sar(line, np.zeros(35)) == 80
    assert sm.sar(lambda c: -line(c) - 200, np.zeros(35)) == 127
    assert sm.sar(lambda c: line(c) + 200, np.zeros(35)) == 0


def test_vote_sign():
    assert sm.vote(1.0, 0.5) == 1
    assert sm.vote(0.5, 1.0) == 0


def test_vote_sign_swap_is_caught(monkeypatch):
    line = lambda c: 0.5 * (c - 80.3)      # noqa: E731
    monkeypatch.setattr(sm, "vote", lambda noise, trip: 1 if noise < trip else 0)
    assert sm.sar(line, np.zeros(35)) != 80


def test_majority_of_five():
    # bit 6 at code 64 with the trip at 0: votes of 1 where the noise is positive
    noise_keep = [1, 1, 1, -1, -1] + [0] * 30
    noise_drop = [1, 1, -1, -1, -1] + [0] * 30
    flat = lambda c: 0.0 if c == 64 else 1000.0   # noqa: E731
    assert sm.sar(flat, noise_keep) == 64
    assert sm.sar(flat, noise_drop) == 0


def test_sar_needs_every_vote():
    with pytest.raises(ValueError):
        sm.sar(lambda c: 0.0, np.zeros(34))


def test_votes_from_edges_latency():
    edges = np.arange(70.0)
    v = sm.votes_from_edges(edges, 9)
    assert v[:5] == [10, 11, 12, 13, 14]
    assert v[5:10] == [17, 18, 19, 20, 21]
    assert len(v) == 35
    with pytest.raises(ValueError):
        sm.votes_from_edges(np.arange(40.0), 9)


# ---- recalibration ----

def copies(raw, p, n):
    w = np.asarray(p.weights_mv, float)
    return sm.Samples(np.full(n, raw), np.tile(w, (n, 1)), np.full(n, p.shift_mv), np.full(n, p.mode_mv))


def twice(samples, p):
    codes, res = sm.calibrate_all(samples, p)
    again, res_again = sm.calibrate_all(samples, p, run=2)
    return codes, again, sm.recalibration(codes, res, again, res_again)


def majority(p_one, votes=5):
    return sum(comb(votes, k) * p_one ** k * (1 - p_one) ** (votes - k) for k in range(3, votes + 1))


def test_recalibration_last_trip_at_zero():
    # raw = -10.5 steps: every trip of the search lies a step or more from zero
    # but code 75's, which lies on it; bit 0 is kept with probability 1/2
    p = ideal(sigma_n_mv=0.1 * ideal().weights_mv[0])
    step = p.weights_mv[0]
    samples = copies(-10.5 * step, p, 4000)
    assert sm.trip_cal(samples[0], 75) == pytest.approx(0.0, abs=1e-12)
    codes, again, r = twice(samples, p)
    assert set(codes) | set(again) == {74, 75}
    assert r.differ_pct == pytest.approx(50.0, abs=3.0)
    assert r.change_rms_differ_mv == pytest.approx(step)
    assert r.change_max_mv == pytest.approx(step)
    assert r.change_rms_mv == pytest.approx(step * np.sqrt(r.differ / r.draws))
    assert r.change_rms_mv == pytest.approx(step / np.sqrt(2), rel=0.04)
    assert r.column_noise_mv == pytest.approx(step / 2, rel=0.04)
    assert r.code_change_max == 1


def test_recalibration_last_trip_one_sigma_above():
    # a vote of 1 needs noise above sigma_n: p = 1 - Phi(1), kept by a majority
    # of five with probability q, codes differ with 2 q (1 - q)
    p = ideal(sigma_n_mv=0.1 * ideal().weights_mv[0])
    step = p.weights_mv[0]
    samples = copies(-10.5 * step + p.sigma_n_mv, p, 4000)
    q = majority(0.5 * (1 - erf(1 / np.sqrt(2))))
    assert q == pytest.approx(0.0311, abs=1e-4)
    codes, again, r = twice(samples, p)
    assert np.mean(codes == 75) == pytest.approx(q, abs=0.012)
    assert np.mean(again == 75) == pytest.approx(q, abs=0.012)
    assert r.differ_pct == pytest.approx(100 * 2 * q * (1 - q), abs=1.5)
    assert r.column_noise_mv == pytest.approx(step * np.sqrt(q * (1 - q)), rel=0.15)


def test_recalibration_zero_noise_never_differs():
    p = ideal()
    step = p.weights_mv[0]
    _, _, r = twice(copies(-10.5 * step, p, 50), p)
    assert (r.differ, r.change_rms_mv, r.change_max_mv, r.code_change_max) == (0, 0.0, 0.0, 0)
    assert np.isnan(r.change_rms_differ_mv)
    p = dataclasses.replace(sm.design_params(), sigma_n_mv=0.0)
    _, _, r = twice(sm.draw(p, 300, seed=4), p)
    assert r.differ == 0


def test_recalibration_known_changes_both_orders():
    codes, again = [70, 71, 40, 90], [71, 71, 41, 89]
    first, second = [0.2, -0.1, 0.3, 0.0], [-0.4, -0.1, 0.6, 0.5]
    for a, b, ra, rb in ((codes, again, first, second), (again, codes, second, first)):
        r = sm.recalibration(a, ra, b, rb)
        assert (r.draws, r.differ, r.differ_pct) == (4, 3, 75.0)
        assert r.change_rms_mv == pytest.approx(np.sqrt((0.36 + 0.09 + 0.25) / 4))
        assert r.change_rms_differ_mv == pytest.approx(np.sqrt((0.36 + 0.09 + 0.25) / 3))
        assert r.change_max_mv == pytest.approx(0.6)
        assert r.code_change_max == 1
        assert r.column_noise_mv == pytest.approx(np.sqrt(0.7 / 8))


def test_recalibration_missing_or_garbled_fails():
    codes, res = [70, 71, 40], [0.2, -0.1, 0.3]
    bad = [
        ([], [], [], []),
        (codes, res, codes[:2], res[:2]),
        (codes, res, codes, [0.2, float("nan"), 0.3]),
        (codes, res, [70.0, 71.0, 40.0], res),
        (codes, res, [70, 128, 40], res),
        (codes, res, [70, -1, 40], res),
        (codes, res, codes, [0.2, -0.1, 0.4]),
    ]
    for case in bad:
        with pytest.raises(ValueError):
            sm.recalibration(*case)


def test_keep_probability_known():
    sigma = 0.2
    q = majority(0.5 * (1 - erf(1 / np.sqrt(2))))
    assert sm.keep_probability(0.0, sigma) == pytest.approx(0.5)
    assert sm.keep_probability(sigma, sigma) == pytest.approx(q)
    assert sm.keep_probability(-sigma, sigma) == pytest.approx(1 - q)
    assert sm.keep_probability(sigma, 2 * sigma) == pytest.approx(majority(0.5 * (1 - erf(0.5 / np.sqrt(2)))))
    assert (sm.keep_probability(-0.1, 0.0), sm.keep_probability(0.0, 0.0), sm.keep_probability(0.1, 0.0)) == (1, 0, 0)


def test_keep_probability_garbled_fails():
    for trip, sigma in ((0.0, -0.1), (0.0, float("nan")), (float("nan"), 0.2), (0.0, float("inf"))):
        with pytest.raises(ValueError):
            sm.keep_probability(trip, sigma)


def test_expected_recalibration_known():
    p = ideal(sigma_n_mv=0.1 * ideal().weights_mv[0])
    step = p.weights_mv[0]
    probs = sm.code_probabilities(copies(-10.5 * step, p, 1)[0], p)
    assert probs == {74: pytest.approx(0.5), 75: pytest.approx(0.5)}
    q = majority(0.5 * (1 - erf(1 / np.sqrt(2))))
    differ, mean, var = sm.expected_recalibration(copies(-10.5 * step + p.sigma_n_mv, p, 1), p)
    assert differ[0] == pytest.approx(2 * q * (1 - q))
    assert mean[0] == pytest.approx(p.sigma_n_mv + (q - 0.5) * step)
    assert var[0] == pytest.approx(q * (1 - q) * step ** 2)
    differ, mean, var = sm.expected_recalibration(copies(-10.5 * step, p, 1), ideal())
    assert (differ[0], var[0]) == (0.0, 0.0)
    assert mean[0] == pytest.approx(-0.5 * step)


def test_expected_recalibration_matches_the_second_calibration():
    p = dataclasses.replace(sm.design_params(), sigma_n_mv=0.25)
    samples = sm.draw(p, 2000, seed=9)
    _, _, r = twice(samples, p)
    differ, mean, var = sm.expected_recalibration(samples, p)
    assert 0.999 < min(sum(sm.code_probabilities(samples[i], p).values()) for i in range(20))
    assert r.differ == pytest.approx(differ.sum(), abs=4 * np.sqrt(np.sum(differ * (1 - differ))))
    assert r.column_noise_mv == pytest.approx(np.sqrt(np.mean(var)), rel=0.1)


def test_recalibration_lines_of_the_bench(tmp_path):
    p = ideal(sigma_n_mv=0.3)
    lines = bench.yield_lines(p, str(tmp_path))
    figures = {name: bench.figure(lines, name) for name in
               ("recal_codes_differ", "recal_differ_pct", "recal_change_rms_mv",
                "recal_change_rms_differ_mv", "recal_column_noise_mv", "residual_rms_mv",
                "recal_expected_differ_pct", "recal_expected_column_noise_mv", "recal_mean_offset_rms_mv")}
    assert figures["recal_differ_pct"] == pytest.approx(figures["recal_codes_differ"] / 20)
    assert figures["recal_column_noise_mv"] == pytest.approx(figures["recal_change_rms_mv"] / np.sqrt(2), abs=1e-4)
    assert figures["recal_expected_differ_pct"] == pytest.approx(figures["recal_differ_pct"], abs=5)
    assert np.hypot(figures["recal_expected_column_noise_mv"], figures["recal_mean_offset_rms_mv"]) == \
        pytest.approx(figures["residual_rms_mv"], rel=0.1)
    saved = np.loadtxt(tmp_path / "recalibration.txt")
    assert saved.shape == (sm.DRAWS, 4)
    assert np.sum(saved[:, 0] != saved[:, 2]) == figures["recal_codes_differ"]
    lines = bench.yield_lines(ideal(), str(tmp_path))
    assert bench.figure(lines, "recal_codes_differ") == 0
    assert not any(l.startswith("recal_change_rms_differ_mv") for l in lines)


def test_recalibration_lines_garbled_noise_fails(tmp_path):
    for sigma in (float("nan"), -0.2):
        with pytest.raises((meas.MeasureError, ValueError)):
            bench.yield_lines(ideal(sigma_n_mv=sigma), str(tmp_path))


# ---- draws ----

def test_trim_weight_sigma_per_finger():
    p = ideal(unit_sigma=0.1)
    s = sm.draw(p, 4000, seed=5)
    for b in (0, 3, 6):
        expected = p.weights_mv[b] * 0.1 / np.sqrt(2 ** (b + 1))
        assert np.std(s.weights_mv[:, b]) == pytest.approx(expected, rel=0.08)


def test_raw_sigma_from_the_equation():
    terms = (sm.Term("input.xm1", -1.0, 2.0, -90.0, 0.004), sm.Term("latch.xm5", 0.25, 10.0, 0.0, 0.02),
             sm.Term("latch.xm1", -0.4, 4.0, 60.0, 0.01))
    p = ideal(terms=terms)
    devices = np.sqrt(2.0 ** 2 + 0.36 ** 2 + 2.5 ** 2 + 1.6 ** 2 + 0.6 ** 2)
    assert sm.raw_sigma(p) == pytest.approx(devices)
    s = sm.draw(p, 20000, seed=7)
    assert np.std(s.raw_mv) == pytest.approx(devices, rel=0.03)
    p = dataclasses.replace(p, unit_sigma=0.1)
    trim = 0.1 * np.sqrt(sum((w / (2 * n)) ** 2 * n for w, n in zip(p.weights_mv, p.fingers)))
    assert sm.trim_sigma(p) == pytest.approx(trim)
    assert sm.raw_sigma(p) == pytest.approx(np.hypot(devices, trim))
    assert np.std(sm.draw(p, 20000, seed=7).raw_mv) == pytest.approx(np.hypot(devices, trim), rel=0.03)


def test_device_sigmas_known():
    svt, sbeta = sm.device_sigmas("sg13_lv_nmos", [(1.0, 0.25, 1)] * 4)
    assert svt == pytest.approx(3.9 / 1.0)
    geo = np.hypot(0.004 / 1.0, 0.002 / 0.25) / 2
    assert sbeta == pytest.approx(np.hypot(0.005, geo))
    svt, sbeta = sm.device_sigmas("sg13_lv_pmos", [(2.0, 0.5, 1)])
    assert svt == pytest.approx(2.2)
    assert sbeta == pytest.approx(np.hypot(0.0033, np.hypot(0.002, 0.004)))
    for kind, inst in (("nokit_nmos", [(1.0, 0.25, 1)]), ("sg13_lv_nmos", [])):
        with pytest.raises(ValueError):
            sm.device_sigmas(kind, inst)


def test_beyond_range_known_each_side():
    # 3 sigma on each side: 1349.9 ppm each
    above, below = sm.beyond_range_ppm(0.0, 1.0, 3.0, 3.0)
    assert above == pytest.approx(1349.898, rel=1e-5)
    assert below == pytest.approx(1349.898, rel=1e-5)
    # mean 1 mV: 2 sigma to the top end (22750 ppm), 4 to the bottom (31.67 ppm)
    above, below = sm.beyond_range_ppm(1.0, 1.0, 3.0, 3.0)
    assert (above, below) == (pytest.approx(22750.13, rel=1e-5), pytest.approx(31.6712, rel=1e-5))
    # the ends apart: range_neg bounds the top, range_pos the bottom
    above, below = sm.beyond_range_ppm(0.0, 2.0, 8.0, 10.0)
    assert (above, below) == (pytest.approx(0.2866516, rel=1e-5), pytest.approx(31.6712, rel=1e-5))
    above, below = sm.beyond_range_ppm(0.0, 2.0, 10.0, 8.0)
    assert (above, below) == (pytest.approx(31.6712, rel=1e-5), pytest.approx(0.2866516, rel=1e-5))


def test_beyond_range_missing_or_garbled_fails():
    for case in ((None, 1.0, 3.0, 3.0), (0.0, float("nan"), 3.0, 3.0), (0.0, 0.0, 3.0, 3.0),
                 (0.0, 1.0, -3.0, 3.0), (0.0, 1.0, 3.0, float("inf")), (0.0, 1.0, "3", 3.0)):
        with pytest.raises(ValueError):
            sm.beyond_range_ppm(*case)


def test_transfer_below_64_scaled():
    w = np.array([1, 2, 4, 8, 16, 32, 64.0])
    assert sm.transfer(w, 63, 1.02) == pytest.approx(63 * 1.02 - 64)
    assert sm.transfer(w, 1, 1.02) == pytest.approx(1.02 - 64)
    assert sm.transfer(w, 65, 1.02) == 1
    assert sm.transfer(w, 0, 1.02) == -64
    s = sm.draw(ideal(low_scale=1.02), 3, seed=1)
    assert sm.trip(s[0], 63) - sm.trip(s[0], 0) == pytest.approx(1.02 * s.weights_mv[0, :-1].sum())


def test_transfer_sign():
    w = np.array([1, 2, 4, 8, 16, 32, 64.0])
    assert sm.transfer(w, 64) == 0
    assert sm.transfer(w, 65) == 1
    assert sm.transfer(w, 0) == -64
    assert sm.transfer(w, 127) == 63


# ---- bench readers ----

def pass_wave(path, diffs, count, extra=None):
    """dip and din falling after each edge; dip - din = diffs[k] where their mean is 0.6 vdd."""
    t = [0.0]
    dip, din = [VDD], [VDD]
    for k in range(count):
        te = bench.TCLK0 + k * bench.TPER
        d = diffs[k] / 0.8
        t += [te, te + 0.5e-9, te + 2.1e-9]
        dip += [VDD, 0.5 * VDD + d / 2, VDD]
        din += [VDD, 0.5 * VDD - d / 2, VDD]
    t.append(bench.TCLK0 + count * bench.TPER)
    dip.append(VDD)
    din.append(VDD)
    cols = {"time": t, meas.DIP: dip, meas.DIN: din}
    cols.update(extra or {})
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, np.column_stack([cols[n] for n in cols]))


def known_pass(tmp_path, g1=4.0):
    """A second pass on a comparator of stage-1 gain g1 and known trip points."""
    trips = {64: 0.5e-3, 63: -0.1e-3, 65: 1.1e-3, 66: 1.7e-3, 68: 2.9e-3, 72: 5.3e-3,
             80: 10.1e-3, 96: 19.7e-3, 0: -37.9e-3, "cal": 0.1e-3}
    centres = {k: v + 0.3e-3 for k, v in trips.items()}
    dec, reads = bench.schedule(centres, bench.SPAN)
    code_of = lambda c, cal: "cal" if cal else c    # noqa: E731
    diffs = [g1 * (trips[code_of(c, cal)] - lv) for c, cal, lv in dec]
    path = str(tmp_path / "pass2.wave")
    pass_wave(path, diffs, len(dec))
    return path, dec, reads, trips


def test_schedule_settles_after_steps():
    centres = {k: 0.0 for k in bench.CODES + ["cal"]}
    centres[0] = -30e-3
    dec, reads = bench.schedule(centres, bench.SPAN)
    i, j = reads[0]
    read = dec[bench.WARMUP:]
    assert read[i - 1] == read[i] and read[i][:2] == read[j][:2] == (0, 0)
    assert (read[i][2], read[j][2]) == (pytest.approx(-32e-3), pytest.approx(-28e-3))
    i, j = reads["cal"]
    assert read[i - 1][1] == read[i][1] == read[j][1] == 1
    i, j = reads[63]
    assert read[i - 1][0] == 64


def test_pass_reader_known_trips_and_gain(tmp_path):
    path, dec, reads, trips = known_pass(tmp_path)
    _, diffs = bench.read_pass(path, VDD, len(dec))
    got, gain = bench.trips(diffs, dec, reads)
    assert gain == pytest.approx(4.0, rel=1e-3)
    for k, v in trips.items():
        assert got[k] == pytest.approx(v, abs=2e-6)


def test_pass_reader_truncated_fails(tmp_path):
    path, dec, _, _ = known_pass(tmp_path)
    lines = open(path).read().split("\n")
    open(path, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(meas.MeasureError):
        bench.read_pass(path, VDD, len(dec))
    open(path, "w").write("\n".join(lines[:10]) + "\n1.0e-9 0.5\n")
    with pytest.raises(meas.MeasureError):
        bench.read_pass(path, VDD, len(dec))


def test_pass_reader_nan_and_missing_vector_fail(tmp_path):
    path, dec, _, _ = known_pass(tmp_path)
    text = open(path).read().split("\n")
    text[5] = " ".join(["nan"] * 3)
    open(path, "w").write("\n".join(text))
    with pytest.raises(meas.MeasureError):
        bench.read_pass(path, VDD, len(dec))
    text = open(path).read().split("\n")
    text[0] = text[0].replace(meas.DIN, "v(other)")
    text[5] = text[6]
    open(path, "w").write("\n".join(text))
    with pytest.raises(meas.MeasureError):
        bench.read_pass(path, VDD, len(dec))


def test_pass_reader_reversed_gain_fails(tmp_path):
    path, dec, reads, _ = known_pass(tmp_path, g1=-4.0)
    _, diffs = bench.read_pass(path, VDD, len(dec))
    with pytest.raises(meas.MeasureError):
        bench.trips(diffs, dec, reads)


def test_figure_missing_or_garbled_fails():
    lines = ["integration_ns = 0.4255", "noise_mv = 0.2270", "gain_lf_us = x"]
    assert bench.figure(lines, "noise_mv") == pytest.approx(0.227)
    for name in ("pair_i_over_gm_mv", "gain_lf_us"):
        with pytest.raises(meas.MeasureError):
            bench.figure(lines, name)
    with pytest.raises(meas.MeasureError):
        bench.figure(lines + ["noise_mv = 0.3"], "noise_mv")


def test_unit_reader_missing_current_fails():
    wave = {"time": np.linspace(0, 2e-9, 50)}
    with pytest.raises(meas.MeasureError):
        bench.read_unit(wave, VDD)


def test_unit_sigma_known():
    # 1% per W error, 0.5% per L error, -0.2% per 10 mV of threshold
    sw = {"nom": 1.0, "dw": 1.01, "dl": 1.005, "dvt": 0.998}
    su, rw, rl, rv = bench.unit_sigma(sw, 0.18, 0.2)
    svt = 3.9 / np.sqrt(0.036)
    assert rv == pytest.approx(-0.002 * svt / 10)
    assert su == pytest.approx(np.sqrt(0.01 ** 2 + 0.005 ** 2 + (0.002 * svt / 10) ** 2))


NETLIST = """\
.subckt shutcal_core xp xn ck ckb cal t6 t5 t4 t3 t2 t1 t0 op on vdd vss
X1 dip xp tail vss sg13_lv_nmos w=1.05u l=0.28u
X2 tail xp dip vss sg13_lv_nmos w=1.05u l=0.28u
X3 din xn tail vss sg13_lv_nmos w=1.05u l=0.28u
X4 tail xn din vss sg13_lv_nmos w=1.05u l=0.28u
X5 op dip vss vss sg13_lv_nmos w=1.04u l=0.13u
X6 vss din on vss sg13_lv_nmos w=1.04u l=0.13u
X7 op on vss vss sg13_lv_nmos w=0.7u l=0.18u
{units}.ends
"""


def netlist(tmp_path, msb=64, extra=""):
    lines = ""
    for bit in range(7):
        n = msb if bit == 6 else 2 ** bit
        lines += "".join(f"Xp{bit}_{k} xtr_tb{bit} dip xtr_tb{bit} vss sg13_lv_nmos w=0.18u l=0.2u\n"
                         for k in range(n))
        lines += "".join(f"Xn{bit}_{k} tt{bit} din tt{bit} vss sg13_lv_nmos w=0.18u l=0.2u\n"
                         for k in range(n))
    lines += "Xcal calb din calb vss sg13_lv_nmos w=0.18u l=0.2u\n"
    p = tmp_path / "cells.spice"
    p.write_text(NETLIST.format(units=lines + extra))
    return str(p)


def test_core_sizes_known(tmp_path):
    s = bench.core_sizes(netlist(tmp_path))
    assert (s["unit_w"], s["unit_l"]) == (pytest.approx(0.18), pytest.approx(0.2))
    assert s["fingers"] == (1, 2, 4, 8, 16, 32, 64)
    assert bench.core_sizes(netlist(tmp_path, msb=32))["fingers"][6] == 32


def test_core_sizes_missing_or_garbled_fail(tmp_path):
    with pytest.raises(meas.MeasureError):
        bench.core_sizes(netlist(tmp_path, extra="Xx tt3 din tt3 vss sg13_lv_nmos w=0.18u l=0.2u\n"))
    with pytest.raises(meas.MeasureError):
        bench.core_sizes(netlist(tmp_path, extra="Xy tt3 dip tt3 vss sg13_lv_nmos w=0.18u l=0.2u\n"))
    with pytest.raises(meas.MeasureError):
        bench.core_sizes(netlist(tmp_path, extra="Xz tb3 dip tb3 vss sg13_lv_nmos w=0.2u l=0.2u\n"
                                             "Xw tt3 din tt3 vss sg13_lv_nmos w=0.2u l=0.2u\n"))
    with pytest.raises(meas.MeasureError):
        bench.core_sizes(netlist(tmp_path, extra="X9 op din vss vss sg13_lv_nmos w=1.0x l=0.13u\n"))
    with pytest.raises(meas.MeasureError):
        bench.core_sizes(str(tmp_path / "none.spice"))


# ---- devices of the raw offset ----

CORE = """\
.subckt shutcal_core xp xn ck ckb cal t6 t5 t4 t3 t2 t1 t0 op on vdd vss
X1 dip xp xin_tail vss sg13_lv_nmos w=1.05u l=0.28u
X2 xin_tail xp dip vss sg13_lv_nmos w=1.05u l=0.28u
X3 din xn xin_tail vss sg13_lv_nmos w=1.05u l=0.28u
X4 xin_tail xn din vss sg13_lv_nmos w=1.05u l=0.28u
X5 xin_tail xin_tail xin_tail vss sg13_lv_nmos w=1.05u l=0.28u
X6 vss ck xin_tail vss sg13_lv_nmos w=1.89u l=0.3u
X7 dip ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
X8 vdd ck din vdd sg13_lv_pmos w=1.2u l=0.13u
X9 vdd ckb xla_ptail vdd sg13_lv_pmos w=0.71u l=0.13u
X10 xla_ptail ckb vdd vdd sg13_lv_pmos w=0.71u l=0.13u
X11 xla_ptail on op vdd sg13_lv_pmos w=1.4u l=0.18u
X12 on op xla_ptail vdd sg13_lv_pmos w=1.4u l=0.18u
X13 op on vss vss sg13_lv_nmos w=0.7u l=0.18u
X14 vss op on vss sg13_lv_nmos w=0.7u l=0.18u
X15 op dip vss vss sg13_lv_nmos w=1.04u l=0.13u
X16 vss din on vss sg13_lv_nmos w=1.04u l=0.13u
.ends
.subckt shutcal_clkdrv clk ck ckb vdd vss
xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpc ckb ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends
"""


def core(tmp_path, text=CORE):
    p = tmp_path / "core.spice"
    p.write_text(text)
    return str(p)


def test_core_devices_known(tmp_path):
    found = bench.core_devices(core(tmp_path))
    assert list(found) == [name for name, _, _, _ in sm.DEVICES]
    lines = CORE.split("\n")
    named = lambda name: sorted(lines[i].split()[0] for i, _, _, _ in found[name][1])   # noqa: E731
    assert named("input.xm1") == ["X1", "X2"]
    assert named("input.xm0") == ["X6"]
    assert named("latch.xm0") == ["X10", "X9"]
    assert named("latch.xm1") == ["X11"] and named("latch.xm2") == ["X12"]
    assert named("latch.xm3") == ["X13"] and named("latch.xm4") == ["X14"]
    assert named("latch.xm5") == ["X15"] and named("latch.xm6") == ["X16"]
    assert found["input.xm3"][0] == "sg13_lv_pmos"
    assert [(w, l, m) for _, w, l, m in found["latch.xm0"][1]] == [(0.71, 0.13, 1)] * 2


def test_core_devices_missing_fails(tmp_path):
    for line in ("X13 op on vss vss", "X7 dip ck vdd vdd", "X6 vss ck xin_tail vss"):
        text = "\n".join(l for l in CORE.split("\n") if not l.startswith(line))
        with pytest.raises(meas.MeasureError, match="no instance"):
            bench.core_devices(core(tmp_path, text))
    text = CORE.replace("X13 op on vss vss sg13_lv_nmos", "X13 op on vss vss sg13_lv_pmos")
    with pytest.raises(meas.MeasureError, match="latch.xm3"):
        bench.core_devices(core(tmp_path, text))
    text = CORE.replace("X2 xin_tail xp dip", "X2 other xp dip")
    with pytest.raises(meas.MeasureError, match="more than one node"):
        bench.core_devices(core(tmp_path, text))
    with pytest.raises(meas.MeasureError):
        bench.core_devices(str(tmp_path / "none.spice"))


def test_shifted_netlist_routes_each_device(tmp_path):
    found = bench.core_devices(core(tmp_path))
    controls = {name: ([0.0, 0.002], [0.0, 0.0]) for name in found}
    out = bench.shifted_netlist(core(tmp_path), found, controls, str(tmp_path / "shifted.spice"))
    text = open(out).read().split("\n")
    devices = {l.split()[0]: l.split() for l in text if l.startswith("X")}
    assert devices["X2"][1:4] == ["sens_d0_1", "sens_g0", "dip"]
    assert devices["X15"][2] == "sens_g10" and devices["X5"][1:4] == ["xin_tail"] * 3
    assert "v_sens_d0_1 xin_tail sens_d0_1 0" in text
    assert "b_sens_d0_1 xin_tail dip i=v(sens_b0)*i(v_sens_d0_1)" in text
    assert sum(l.startswith("v_sens_g") for l in text) == len(sm.DEVICES)
    assert any(l.startswith("v_sens_g10 sens_g10 dip pwl(") for l in text)
    ends = [i for i, l in enumerate(text) if l.startswith(".ends")]
    assert all(i < ends[0] for i, l in enumerate(text) if "sens_" in l)
    # the clock driver's devices stay as they are
    assert "xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1" in text


def latch_wave(path, readings):
    """op and on rising after each edge; op - on = readings[k] where their mean is 0.3 vdd."""
    t, op, on = [0.0], [0.0], [0.0]
    for k, m in enumerate(readings):
        te = bench.TCLK0 + k * bench.TPER
        t += [te, te + 1e-9, te + 2.1e-9]
        op += [0.0, 0.6 * VDD + m, 0.0]
        on += [0.0, 0.6 * VDD - m, 0.0]
    with open(path, "w") as f:
        f.write(f"time {bench.OP} {bench.ON}\n")
        np.savetxt(f, np.column_stack([t, op, on]))


def test_sensitivity_known_from_a_linear_stand_in(tmp_path):
    # op - on = G (v - trip - sum of s_vt dVg - sum of s_beta dbeta), in V
    gain, trip = 40.0, 0.3e-3
    known = {"input.xm1": (-1.0, -0.092), "latch.xm5": (0.24, 0.004), "latch.xm1": (-0.35, 0.06)}
    second = [(64, 0, 0.0)] * 6
    extra, shifts = bench.sensitivity_schedule(0.5e-3, list(known))
    controls = bench.sensitivity_controls(len(second + extra), len(second), shifts)
    readings = []
    for k, (_, _, level) in enumerate(second + extra):
        m = level - trip
        for name, (vt, beta) in known.items():
            m -= vt * controls[name][0][k] + beta * controls[name][1][k]
        readings.append(gain * m)
    path = str(tmp_path / "latch.wave")
    latch_wave(path, readings)
    wave = meas.read_wave(path, ["time", bench.OP, bench.ON])
    count = len(second) - bench.WARMUP
    diffs = bench.latch_differences(wave, VDD, count, count + len(extra))
    sens, latch_trip, curvature = bench.sensitivities(diffs, shifts)
    for name, (vt, beta) in known.items():
        assert sens[name][0] == pytest.approx(vt, abs=1e-6)
        assert sens[name][1] == pytest.approx(beta, abs=1e-6)
    assert 0.5e-3 + latch_trip == pytest.approx(trip, abs=1e-9)
    assert curvature == pytest.approx(0.0, abs=1e-9)

    # the input the other way round: op - on falls with the input, which fails
    latch_wave(path, [-r for r in readings])
    wave = meas.read_wave(path, ["time", bench.OP, bench.ON])
    with pytest.raises(meas.MeasureError):
        bench.sensitivities(bench.latch_differences(wave, VDD, count, count + len(extra)), shifts)


def test_sensitivity_readers_missing_or_garbled_fail(tmp_path):
    wave = {"time": np.linspace(0, 40e-9, 100), bench.OP: np.zeros(100)}
    with pytest.raises(meas.MeasureError):
        bench.latch_differences(wave, VDD, 0, 2)
    wave[bench.ON] = np.zeros(100)
    with pytest.raises(meas.MeasureError, match="never rose"):
        bench.latch_differences(wave, VDD, 0, 2)
    with pytest.raises(meas.MeasureError):
        bench.sensitivities([0.0, -0.02, 0.02, 0.0, float("nan"), 0.0], {"latch.xm5": (4, 5)})


def test_terms_from_found_devices(tmp_path):
    found = bench.core_devices(core(tmp_path))
    sens = {name: (0.5, 0.01) for name in found}
    terms = bench.terms(found, sens)
    assert [t.name for t in terms] == [name for name, _, _, _ in sm.DEVICES]
    pair = terms[0]
    assert pair.sigma_vt_mv == pytest.approx(3.9 / np.sqrt(2 * 1.05 * 0.28))
    assert (pair.vt, pair.beta_mv) == (0.5, pytest.approx(10.0))
