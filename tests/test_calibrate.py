# ----------------------------------------------------------------------------
# test_calibrate.py: calibrate's range ends and recalibration moves
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

import shutcal_meas as m
import calibrate as cal


def write_plan(d, name, text):
    path = os.path.join(d, name)
    with open(path, "w") as f:
        f.write(text)
    return path


# ---- moves of the recalibration rule ----

def test_rule_steps():
    assert (cal.RECAL_K, cal.RECAL_V) == (4.0, 0.006)


def test_moves_at_the_corners():
    tags = lambda temp, vdd: [(t, x, v) for t, x, v in cal.moves_in_range(temp, vdd)]
    # slow_cold: up only, at the bottom of both ranges
    assert tags(-20.0, 1.08) == [("move_t0_vp6", -20.0, 1.086),
                                 ("move_tp4_v0", -16.0, 1.08),
                                 ("move_tp4_vp6", -16.0, 1.086)]
    # fast_hot: down only
    assert tags(85.0, 1.32) == [("move_t0_vm6", 85.0, 1.314),
                                ("move_tm4_v0", 81.0, 1.32),
                                ("move_tm4_vm6", 81.0, 1.314)]
    # typ: both signs of each, and every pair
    moves = tags(27.0, 1.2)
    assert len(moves) == 8
    assert ("move_tm4_vp6", 23.0, 1.206) in moves and ("move_tp4_vm6", 31.0, 1.194) in moves


def test_moves_stop_at_the_range_edges():
    # 2 K and 3 mV inside the top: the upward moves leave the operating range
    moves = cal.moves_in_range(83.0, 1.317)
    assert [t for t, _, _ in moves] == ["move_t0_vm6", "move_tm4_v0", "move_tm4_vm6"]


# ---- worst residual after a move, against the end's reference ----

END_MOVES = [("move_t0_vm6", 85.0, 1.314), ("move_tm4_v0", 81.0, 1.32)]


def test_end_moves_against_the_reference_in_both_orders():
    ref = 59.06e-3
    for a, b, worst in ((59.36e-3, 58.16e-3, "0.9000"), (58.16e-3, 59.36e-3, "0.9000"),
                        (59.46e-3, 58.86e-3, "0.4000"), (58.86e-3, 59.46e-3, "0.4000")):
        plan = {"move_t0_vm6": [a, 1], "move_tm4_v0": [b, 1]}
        lines = cal.move_lines(plan, END_MOVES, ref=ref)
        assert lines[-1] == f"residual_drift_mv = {worst}"
    lines = cal.move_lines({"move_t0_vm6": [59.36e-3, 1], "move_tm4_v0": [58.16e-3, 1]},
                           END_MOVES, ref=ref)
    assert lines[0] == "move_t0_vm6_signed_mv = 0.3000"
    assert lines[1] == "move_tm4_v0_signed_mv = -0.9000"


def test_end_move_outside_bracket_or_missing_fails():
    plan = {"move_t0_vm6": [59.1e-3, 1], "move_tm4_v0": [63.0e-3, 0]}
    assert float(cal.move_lines(plan, END_MOVES, ref=59.06e-3)[-1].split("=")[1]) > 1.5
    with pytest.raises(m.MeasureError):
        cal.move_lines({"move_t0_vm6": [59.1e-3, 1]}, END_MOVES, ref=59.06e-3)


# ---- the end code's trip point and the reference inside it ----

def test_end_reference_known(tmp_path):
    path = write_plan(str(tmp_path), "plan_end.txt", "vdd 1.32\ntrip_end 0.0600625 1\n")
    trip, ref = cal.end_reference(m.read_plan(path), 1)
    assert trip == pytest.approx(60.0625e-3) and ref == pytest.approx(59.0625e-3)
    path = write_plan(str(tmp_path), "plan_end.txt", "vdd 1.08\ntrip_end -0.0296875 1\n")
    trip, ref = cal.end_reference(m.read_plan(path), -1)
    assert trip == pytest.approx(-29.6875e-3) and ref == pytest.approx(-28.6875e-3)


def test_end_reference_outside_bracket_or_wrong_side_fails():
    with pytest.raises(m.MeasureError):
        cal.end_reference({"trip_end": [0.1279, 0]}, 1)
    with pytest.raises(m.MeasureError):
        cal.end_reference({"trip_end": [0.03, 1]}, -1)
    # inside the margin: the reference would sit on the other side of zero
    with pytest.raises(m.MeasureError):
        cal.end_reference({"trip_end": [0.0008, 1]}, 1)


def test_end_reference_missing_or_garbled_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        cal.end_reference({"vdd": [1.08]}, 1)
    with pytest.raises(m.MeasureError):
        cal.end_reference({"trip_end": [0.03]}, 1)
    path = write_plan(str(tmp_path), "plan_end.txt", "vdd 1.08\ntrip_end $&bis_trip 1\n")
    with pytest.raises(m.MeasureError):
        cal.end_reference(m.read_plan(path), 1)


def test_end_find_control_sets_the_end_code():
    top = cal.end_find_control(1.08, 1)
    assert "alter v_c6 pwl = [ 0 0 10e-12 1.08 1 1.08 ]" in top
    assert "alter v_c0 pwl = [ 0 0 10e-12 1.08 1 1.08 ]" in top
    assert "let bis_lo = 0.0\nlet bis_hi = 0.128\n" in top
    bottom = cal.end_find_control(1.32, -1)
    assert "alter v_c6 pwl = [ 0 0 10e-12 0.0 1 0.0 ]" in bottom
    assert "alter v_c0 pwl = [ 0 0 10e-12 0.0 1 0.0 ]" in bottom
    assert "let bis_lo = -0.128\nlet bis_hi = 0.0\n" in bottom


def test_end_moves_take_both_the_same_way():
    assert cal.end_moves(-20.0, 1.08) == [("move_tp4_vp6", -16.0, 1.086)]
    assert cal.end_moves(85.0, 1.32) == [("move_tm4_vm6", 81.0, 1.314)]
    assert cal.end_moves(27.0, 1.2) == [("move_tp4_vp6", 31.0, 1.206),
                                        ("move_tm4_vm6", 23.0, 1.194)]


# ---- the end bench's figures from its session ----

VDD, TPER, TCLK0 = 1.2, 4e-9, 1e-9
TYP_MOVES = [("move_tp4_vp6", 31.0, 1.206), ("move_tm4_vm6", 23.0, 1.194)]


def end_session(d, plan_extra, ready_edge=53, code=126):
    t = np.arange(0, TCLK0 + 58 * TPER, 20e-12)
    cols = {"time": t, "v(clk)": np.zeros_like(t), "v(q)": np.zeros_like(t),
            "v(ready)": np.where(t > TCLK0 + ready_edge * TPER + 0.2e-9, VDD, 0.0)}
    for b in range(7):
        cols[f"v(ta{b})"] = np.full_like(t, VDD * ((code >> b) & 1))
    with open(os.path.join(d, "powerup"), "w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(list(cols.values())))
    text = (f"vdd {VDD}\ntper {TPER}\ntclk0 {TCLK0}\ntrel {TCLK0 + 3.6 * TPER}\n"
            f"code_end {code} {VDD}\ncode_applied {code}\n" + plan_extra)
    write_plan(d, "plan.txt", text)


def test_end_figures_known(tmp_path):
    d, ref = str(tmp_path), 43.9375e-3
    end_session(d, "trip_final 0.0441914 1\nmove_tp4_vp6 0.044801 1\nmove_tm4_vm6 0.043551 1\n")
    lines = cal.end_figures(d, ref, 44.9375e-3, TYP_MOVES)
    assert "code = 126" in lines and "trip_end_mv = 44.9375" in lines
    assert "residual_end_signed_mv = 0.2539" in lines
    assert "move_tp4_vp6_signed_mv = 0.8635" in lines
    assert "move_tm4_vm6_signed_mv = -0.3865" in lines
    assert lines[-1] == "residual_drift_mv = 0.8635"
    # a bottom end: the signs turn, the worst is the magnitude
    end_session(d, "trip_final -0.0446523 1\nmove_tp4_vp6 -0.045293 1\nmove_tm4_vm6 -0.044043 1\n",
                code=1)
    lines = cal.end_figures(d, -44.4375e-3, -45.4375e-3, TYP_MOVES)
    assert "residual_end_signed_mv = -0.2148" in lines
    assert lines[-1] == "residual_drift_mv = 0.8555"


def test_end_figures_without_moves_print_no_drift(tmp_path):
    d = str(tmp_path)
    end_session(d, "trip_final 0.028293 1\n", code=125)
    lines = cal.end_figures(d, 28.3125e-3, 29.3125e-3)
    assert lines[-1] == "residual_end_mv = 0.0195"
    assert not any(l.startswith("residual_drift_mv") for l in lines)


def test_end_figures_missing_or_garbled_fail(tmp_path):
    d = str(tmp_path)
    end_session(d, "move_tp4_vp6 0.044801 1\nmove_tm4_vm6 0.043551 1\n")
    with pytest.raises(m.MeasureError):
        cal.end_figures(d, 43.9375e-3, 44.9375e-3, TYP_MOVES)
    end_session(d, "trip_final 0.0441914 1\nmove_tp4_vp6 0.044801 1\n")
    with pytest.raises(m.MeasureError):
        cal.end_figures(d, 43.9375e-3, 44.9375e-3, TYP_MOVES)
    end_session(d, "trip_final 0.0441914 1\nmove_tp4_vp6 0.0448O1 1\nmove_tm4_vm6 0.043551 1\n")
    with pytest.raises(m.MeasureError):
        cal.end_figures(d, 43.9375e-3, 44.9375e-3, TYP_MOVES)


def test_end_figures_ready_never_rose_fails_the_rows(tmp_path):
    d = str(tmp_path)
    end_session(d, "trip_final 0.0441914 1\n", ready_edge=80)
    lines = cal.end_figures(d, 43.9375e-3, 44.9375e-3, TYP_MOVES)
    assert "residual_end_mv = 1000" in lines and lines[-1] == "residual_drift_mv = 1000"
