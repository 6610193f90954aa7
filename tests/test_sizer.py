# ----------------------------------------------------------------------------
# test_sizer.py: the sizer's search, audit and result reading
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import shutcal_size as size  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "sizer_cells")

VARIABLES = [
    dict(name="pair_w", cell="shutcal_input", devices=["xm1", "xm2"], param="w"),
    dict(name="pre_w",  cell="shutcal_input", devices=["xm3", "xm4"], param="w"),
    dict(name="trim_wf", cell="shutcal_trim", devices="capacitors", param="wf"),
    dict(name="trim_l", cell="shutcal_trim", devices="capacitors", param="l"),
]


# targets and offset samples of these tests, whatever the search file holds
TARGETS = [
    dict(figure="delay_ns", max=1.3),
    dict(figure="energy_fj", max=285),
    dict(figure="offset_sigma_mv", max=6.5),
    dict(figure="range_pos_mv", min=26),
    dict(figure="range_neg_mv", min=26),
    dict(figure="step_max_mv", max=1.2),
    dict(figure="residual_mv", max=1.1, weight=3),
]


def setup(rounds=None):
    s = size.load_setup(os.path.join(ROOT, "sizing", "search.toml"))
    s["variable"] = VARIABLES
    s["target"] = TARGETS
    for job in s["job"]:
        if job.get("samples"):
            job["samples"] = len(OFFSETS)
    s["workers"] = 2
    s["round"] = rounds or [dict(evaluations=1, initial=1, batch=1, seed=1, box={"pre_w": [0.4, 0.4]})]
    return s


# ---- stand-in for signoff sim ----------------------------------------------

GOOD = {
    "delay":      "delay slow: trip_c0_mv=-33.97, trip_c64_mv=0.2747, trip_c127_mv=34.0, delay_ns=1.43",
    "energy":     "energy typ: trip_mv=0.3113, energy_fj=272.9",
    "trim_range": "trim_range slow_cold: trip_c64_mv=0.1465, range_pos_mv=27.05, range_neg_mv=27.32",
    "trim_steps": "trim_steps fast_hot: step_low_mv=0.9678, step_high_mv=0.9775, step_mid_mv=0.5186, "
                  "range_pos_mv=57.14, range_neg_mv=57.79, step_max_mv=0.9775",
    "noise":      "noise fast_hot: integration_ns=0.2632, density_1ghz_nv=8.387, noise_mv=0.4",
}
OFFSETS = [-9.83, 0.05, 4.12, -2.6]


class FakeSignoff:
    """Answers each signoff sim as signoff would, with some answers replaced."""

    def __init__(self, lines=None, offsets=None, truncate_sample=None, rc=None):
        self.lines = dict(GOOD, **(lines or {}))
        self.offsets = offsets or OFFSETS
        self.truncate_sample = truncate_sample
        self.rc = rc or {}
        self.calls = []

    def __call__(self, cmd, log_path):
        self.calls.append(cmd)
        bench = cmd[3]
        out = os.path.join(size.ROOT, cmd[cmd.index("--out") + 1])
        os.makedirs(os.path.join(out, "spec"), exist_ok=True)
        if bench == "offset":
            n = int(cmd[cmd.index("--samples") + 1])
            values = (self.offsets * n)[:n]
            for k, v in enumerate(values, 1):
                d = os.path.join(out, "spec", "offset", f"typ_vdd_1.08_sample_{k}")
                os.makedirs(d, exist_ok=True)
                text = "Circuit: shutcal offset\n" + ("" if k == self.truncate_sample else f"offset_mv = {v}\n")
                open(os.path.join(d, "run.log"), "w").write(text)
            sigma = float(np.std(values, ddof=1))
            open(os.path.join(out, "spec", "values.csv"), "w").write(
                "row,where,value,unit,netlist\n"
                f'raw_offset_sigma,"typ vdd=1.08, sigma of {n} samples",{sigma},mV,schematic\n')
            text = f"offset typ vdd=1.08 mismatch: offset_mv={min(values)}..{max(values)}(sigma {sigma:.3g})\n"
        else:
            text = self.lines[bench] + "\nNot a sign-off.\n"
        open(log_path, "w").write(text)
        return self.rc.get(bench, 0), text, 1.0


def evaluate(tmp_path, runner):
    s = setup()
    sizer = size.Sizer(s, str(tmp_path), runner=runner, cells=CELLS)
    best = sizer.run()
    log = open(os.path.join(tmp_path, "size.log")).read()
    lines = [l for l in log.split("\n") if l.startswith("round=")]
    assert len(lines) == 1
    return best, lines[0]


# ---- 1. the search finds a known optimum -----------------------------------

def quadratic(x, opt, scale):
    u = (np.asarray(x) - opt) / scale
    return float(u @ u + 0.6 * u[0] * u[1])


@pytest.mark.parametrize("seed", [1, 7])
def test_search_finds_quadratic_optimum(seed):
    lo, hi = np.array([0.15, 0.13, 0.5]), np.array([3.0, 0.5, 4.0])
    opt = np.array([1.23, 0.21, 2.6])             # on the 10 nm grid, inside the box
    scale = hi - lo
    calls = []

    def objective(points):
        calls.append(len(points))
        return [quadratic(x, opt, scale) for x in points]

    def legalise(x):
        return np.array([size.on_grid(min(max(v, a), b), size.GRID_UM) for v, a, b in zip(x, lo, hi)])
    legalise.steps = np.full(3, size.GRID_UM)

    start = np.array([0.4, 0.45, 3.9])
    best_x, best_v, history = size.region_search(objective, lo, hi, start, legalise,
                                                 budget=400, initial=8, batch=4, seed=seed)
    assert len(history) <= 400
    assert np.allclose(best_x, opt, atol=2 * size.GRID_UM)
    assert best_v < quadratic(start, opt, scale) * 1e-3

    again = size.region_search(objective, lo, hi, start, legalise, budget=400, initial=8, batch=4, seed=seed)
    assert np.array_equal(again[0], best_x)


def test_search_keeps_to_its_budget_and_box():
    lo, hi = np.array([0.2, 0.2]), np.array([0.6, 0.3])
    seen = []

    def objective(points):
        seen.extend(points)
        return [float(np.sum(x)) for x in points]

    def legalise(x):
        return np.array([size.on_grid(min(max(v, a), b), size.GRID_UM) for v, a, b in zip(x, lo, hi)])
    legalise.steps = np.full(2, size.GRID_UM)

    best_x, _, history = size.region_search(objective, lo, hi, hi, legalise, budget=13, initial=5, batch=4)
    assert len(history) == len(seen) <= 13
    assert all(np.all(x >= lo - 1e-12) and np.all(x <= hi + 1e-12) for x in seen)
    assert np.allclose(best_x, lo, atol=0.05)


# ---- 2. an illegal width is clamped before anything is simulated -----------

def test_audit_clamps_box():
    cells = size.load_cells(CELLS)
    variables = {v["name"]: size.Variable(v) for v in VARIABLES}
    for v in variables.values():
        v.read(cells)
    box, notes = size.audit_box(variables, {
        "pre_w":   (0.10, 0.4123),      # below 0.15 um, off the grid
        "pair_w":  (0.50, 8.45),        # 6 fingers: 0.9 um at least, 60 nm steps
        "trim_wf": (0.12, 0.12),        # no legal value in the box
        "trim_l":  (0.10, 0.20),        # below 0.13 um
    })
    assert box["pre_w"] == (0.15, 0.41)
    assert box["pair_w"] == (0.9, 8.4)
    assert box["trim_wf"] == (0.15, 0.15)
    assert box["trim_l"] == (0.13, 0.2)
    assert len(notes) >= 4
    assert size.legal_value(variables["pre_w"], 0.1) == 0.15
    assert size.legal_value(variables["pair_w"], 1.234) == 1.26
    assert size.legal_value(variables["trim_wf"], 0.176) == 0.18      # the generator's 10 nm
    assert size.legal_value(variables["trim_l"], 0.194) == 0.19
    assert size.legal_value(variables["trim_l"], 0.1234) == 0.13


def test_illegal_width_clamped_in_the_written_cell(tmp_path):
    s = setup([dict(evaluations=1, initial=1, batch=1, seed=1,
                    box={"pre_w": [0.1, 0.1], "trim_wf": [0.1, 0.1]})])
    sizer = size.Sizer(s, str(tmp_path), runner=FakeSignoff(), cells=CELLS)
    best = sizer.run()
    assert best["point"]["pre_w"] == 0.15
    cells = size.load_cells(os.path.join(best["folder"], "cells"))
    for d in ("xm3", "xm4"):
        assert cells["shutcal_input"].devices[d][1][3]["w"] == "0.15u"
    assert cells["shutcal_trim"].devices["xcp1_0"][1][3]["w"] == "0.3u"      # 2 fingers of 0.15 um
    assert cells["shutcal_trim"].devices["xi0n"][1][3]["w"] == "0.15u"       # a driver, not a finger
    text = open(os.path.join(best["folder"], "cells", "shutcal_input.spice")).read()
    alloc = f"{s['allowance_ff']:g}f"
    assert f"c_alloc_dip dip vss {alloc}" in text and f"c_alloc_din din vss {alloc}" in text
    log = open(os.path.join(tmp_path, "size.log")).read()
    assert "round 1 audit: pre_w" in log and "round 1 audit: trim_wf" in log


def test_illegal_template_size_clamped(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("shutcal_input", "shutcal_trim"):
        text = open(os.path.join(CELLS, name + ".spice")).read()
        (cells / (name + ".spice")).write_text(text.replace("xm0 tail ck vss vss sg13_lv_nmos w=1.4u",
                                                            "xm0 tail ck vss vss sg13_lv_nmos w=0.12u"))
    s = setup()
    s["variable"] = VARIABLES + [dict(name="tail_w", cell="shutcal_input", devices=["xm0"], param="w")]
    sizer = size.Sizer(s, str(tmp_path / "out"), runner=FakeSignoff(), cells=str(cells))
    best = sizer.run()
    assert best["point"]["tail_w"] == 0.15
    written = size.load_cells(os.path.join(best["folder"], "cells"))
    assert written["shutcal_input"].devices["xm0"][1][3]["w"] == "0.15u"
    assert "round 1 audit: tail_w" in open(tmp_path / "out" / "size.log").read()


def test_allowance_below_10ff_is_refused(tmp_path):
    variables = {v["name"]: size.Variable(v) for v in VARIABLES}
    with pytest.raises(size.SizingError):
        size.write_candidate(CELLS, str(tmp_path), variables, {}, 5.0, "test")


# ---- 3. a corrupt ngspice result fails the evaluation ----------------------

def test_clean_result_scores(tmp_path):
    best, line = evaluate(tmp_path, FakeSignoff())
    assert best["status"] == "ok"
    # delay 1.43 ns against 1.3: 0.1; the rest met; residual 0.9775/2 + 0.3 + 0.4/1.875
    assert best["penalty"] == pytest.approx(0.1, abs=1e-9)
    assert best["figures"]["residual_mv"] == pytest.approx(0.48875 + 0.3 + 0.4 / 1.875)
    assert best["figures"]["offset_sigma_mv"] == pytest.approx(np.std(OFFSETS, ddof=1))
    assert "status=ok" in line and "penalty=0.1000" in line


@pytest.mark.parametrize("case, runner", [
    ("nan",       FakeSignoff(lines={"delay": "delay slow: trip_c0_mv=-33.97, delay_ns=nan"})),
    ("garbled",   FakeSignoff(lines={"delay": "delay slow: trip_c0_mv=-33.97, delay_ns=1.2.3"})),
    ("missing",   FakeSignoff(lines={"energy": "energy typ: trip_mv=0.3113"})),
    ("truncated", FakeSignoff(lines={"trim_steps": "trim_steps fast_hot: ngspice: exit code -11; "
                                                   "see build/size/spec/trim_steps/fast_hot/run.log"})),
    ("no line",   FakeSignoff(lines={"noise": "SIGNOFF ERROR: there is no bench noise"})),
    ("sample cut", FakeSignoff(truncate_sample=2)),
    ("exit code", FakeSignoff(rc={"trim_range": 1})),
    ("not measured", FakeSignoff(lines={"energy": "energy typ: trip_mv=0.3113, energy_fj=272.9\n"
                                                  "row energy, not measured: 1 of 1 runs gave no value"},
                                 rc={"energy": 1})),
])
def test_corrupt_result_fails(tmp_path, case, runner):
    best, line = evaluate(tmp_path, runner)
    assert best is None, case                      # a failed evaluation is never the best
    assert "status=failed" in line and "penalty=inf" in line and "reason=" in line


def test_missed_row_is_a_figure(tmp_path):
    # signoff sim exits with 1 when a row misses its limit; the figure stands
    line = "delay slow: trip_c0_mv=-12.25, delay_ns=1000\nrow delay_1mv, missed on the schematic: 1000 ns"
    best, log = evaluate(tmp_path, FakeSignoff(lines={"delay": line}, rc={"delay": 1}))
    assert best["status"] == "ok"
    assert best["parts"]["delay_ns"] == pytest.approx((1000 - 1.3) / 1.3)


def test_failed_point_never_beats_a_poor_one(tmp_path):
    lines = {"delay": "delay slow: trip_c0_mv=-33.97, delay_ns=9.0"}
    poor = FakeSignoff(lines=lines)
    s = setup([dict(evaluations=2, initial=2, batch=2, seed=1, box={"pre_w": [0.4, 0.8]})])
    sizer = size.Sizer(s, str(tmp_path), runner=poor, cells=CELLS)
    best = sizer.run()
    assert best["status"] == "ok" and best["penalty"] == pytest.approx((9.0 - 1.3) / 1.3)


# ---- penalties -------------------------------------------------------------

def test_penalties_known_answers():
    targets = [dict(figure="delay_ns", max=1.3), dict(figure="range_pos_mv", min=26),
               dict(figure="residual_mv", max=1.1, weight=3)]
    total, parts = size.penalties({"delay_ns": 2.6, "range_pos_mv": 13, "residual_mv": 1.21}, targets)
    assert parts == pytest.approx({"delay_ns": 1.0, "range_pos_mv": 0.5, "residual_mv": 0.3})
    assert total == pytest.approx(1.8)
    total, _ = size.penalties({"delay_ns": 1.3, "range_pos_mv": 26, "residual_mv": 1.1}, targets)
    assert total == 0
    with pytest.raises(size.EvaluationError):
        size.penalties({"delay_ns": 1.0, "range_pos_mv": math.nan, "residual_mv": 1.0}, targets)


# ---- summary of a log ------------------------------------------------------

def test_summary_names_targets_met_apart(tmp_path):
    log = tmp_path / "size.log"
    log.write_text(
        "# sizing log\n"
        "round=1 eval=1 status=ok penalty=0.2 delay_ns=1.2 energy_fj=300 pre_w=1 dir=a\n"
        "round=1 eval=2 status=ok penalty=0.3 delay_ns=1.5 energy_fj=280 pre_w=2 dir=b\n"
        "round=1 eval=3 status=failed penalty=inf pre_w=3 dir=c reason=energy typ: no figure energy_fj\n"
        "round=confirm eval=4 status=ok penalty=0.9 delay_ns=1.6 energy_fj=300 pre_w=1 dir=d\n")
    targets = [dict(figure="delay_ns", max=1.3), dict(figure="energy_fj", max=285),
               dict(figure="range_pos_mv", min=26)]
    text = "\n".join(size.summary(str(log), targets))
    assert "4 evaluations: 3 ok, 1 failed" in text
    assert "best: round 1 evaluation 1" in text
    assert "range_pos_mv     no figure" in text and "never met: range_pos_mv" in text
    assert "met, but never together: delay_ns and energy_fj" in text
    assert "all targets met by 0" in text


def test_confirm_takes_the_best_of_a_log(tmp_path):
    s = setup([dict(evaluations=2, initial=2, batch=2, seed=1, box={"pre_w": [0.4, 0.8]})])
    size.Sizer(s, str(tmp_path), runner=FakeSignoff(), cells=CELLS).run()
    fake = FakeSignoff()
    sizer = size.Sizer(s, str(tmp_path), runner=fake, cells=CELLS, log_name="confirm.log")
    best = sizer.take_best(str(tmp_path / "size.log"))
    e = sizer.confirm()
    assert e["status"] == "ok" and e["point"] == best["point"]
    offset = next(c for c in fake.calls if c[3] == "offset")
    assert offset[offset.index("--samples") + 1] == str(s["confirm_samples"])
    assert offset[offset.index("-j") + 1] == str(s["workers"])
