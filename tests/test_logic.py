# ----------------------------------------------------------------------------
# test_logic.py: the logic bench's vectors and output readers
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def rec(kind, target, reset_edge=0, ideal=None):
    return {"kind": kind, "ideal": target if ideal is None else ideal, "target": target,
            "reset_edge": reset_edge}


# one calibration of each kind, one with a mid-search reset
RECORDS = [rec(logic.KIND_ZERO, 70, reset_edge=12), rec(logic.KIND_NOISE, 41, ideal=42),
           rec(logic.KIND_VOTES, 85), rec(logic.KIND_ZERO, 0)]


def tb_text(records, fails=(), codes=None, checked=None, summary=True, extra=()):
    """Output of the testbench as it prints it."""
    codes = [r["target"] for r in records] if codes is None else codes
    lines = [f"FAIL calibration {i} check {c}: code 3, expected 4" for i, c in fails]
    lines += [f"result {i} code {c}" for i, c in enumerate(codes)]
    lines += list(extra)
    n = len(records)
    kinds = [r["kind"] for r in records]
    counts = {name: n for name in logic.CHECKS}
    counts.update({"code_zero_noise": kinds.count(0), "code_noise": kinds.count(1),
                   "near_ideal": kinds.count(1), "vote_count": kinds.count(2),
                   "restart_from_64": sum(1 for r in records if r["reset_edge"])})
    counts.update(checked or {})
    lines += [f"checked {name} {count}" for name, count in counts.items()]
    if summary:
        lines.append(f"summary calibrations {n} checks {sum(counts.values())} failures {len(fails)}")
    return "\n".join(lines) + "\n"


# ---- testbench output ------------------------------------------------------

def test_clean_output_gives_no_failure():
    assert logic.parse_tb(tb_text(RECORDS), RECORDS) == 0


def test_failures_counted_as_printed():
    fails = [(1, "code_noise"), (1, "near_ideal"), (3, "frozen_after_ready")]
    assert logic.parse_tb(tb_text(RECORDS, fails=fails, codes=[70, 40, 85, 0]), RECORDS) == 3


def test_wrong_code_the_testbench_missed_counts():
    assert logic.parse_tb(tb_text(RECORDS, codes=[70, 41, 84, 0]), RECORDS) == 1
    assert logic.parse_tb(tb_text(RECORDS, codes=[70, 41, 85, "x"]), RECORDS) == 1


def test_wrong_code_flagged_once():
    text = tb_text(RECORDS, fails=[(2, "vote_count")], codes=[70, 41, 84, 0])
    assert logic.parse_tb(text, RECORDS) == 1


@pytest.mark.parametrize("text", [
    "",
    tb_text(RECORDS, summary=False),
    tb_text(RECORDS).replace("summary calibrations 4", "summary calibrations 3"),
    tb_text(RECORDS[:3]),
    tb_text(RECORDS, extra=["VCD warning: something"]),
    tb_text(RECORDS, extra=["ERROR garbled vector record 2"]),
    tb_text(RECORDS).replace("failures 0", "failures 2"),
    tb_text(RECORDS, fails=[(0, "no_such_check")]),
    tb_text(RECORDS, checked={"restart_from_64": 0}),
    tb_text(RECORDS, checked={"code_noise": 2}),
    tb_text(RECORDS).replace("result 2 code 85\n", ""),
    tb_text(RECORDS) + "checked known_outputs 4\n",
    tb_text(RECORDS)[:-20],
])
def test_garbled_or_short_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_tb(text, RECORDS)


def test_a_check_that_never_ran_fails():
    records = [rec(logic.KIND_ZERO, 70, reset_edge=12), rec(logic.KIND_VOTES, 85)]
    with pytest.raises(logic.BenchError):
        logic.parse_tb(tb_text(records), records)


# ---- reset test output -----------------------------------------------------

def reset_text(unknown_a=0, unknown_b=0, ready=(50, 50), edges=None):
    e = logic.RESET_EDGES if edges is None else edges
    return (f"instance a edges {e} unknown {unknown_a} ready {ready[0]}\n"
            f"instance b edges {e} unknown {unknown_b} ready {ready[1]}\n"
            f"summary edges {2 * e} unknown {unknown_a + unknown_b}\n")


def test_reset_counts():
    assert logic.parse_reset(reset_text()) == 0
    assert logic.parse_reset(reset_text(unknown_a=7, unknown_b=2, ready=(0, 50))) == 9
    assert logic.parse_reset(reset_text(unknown_a=0, unknown_b=3)) == 3


@pytest.mark.parametrize("text", [
    "",
    reset_text().rsplit("summary", 1)[0],
    reset_text().replace("instance b", "instance a"),
    reset_text().replace("unknown 0\n", "unknown 1\n"),
    reset_text(edges=logic.RESET_EDGES - 1),
    reset_text(ready=(50, 49)),
    reset_text() + "garbage\n",
])
def test_reset_garbled_or_short_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# ---- vectors ---------------------------------------------------------------

def test_vote_slots_follow_the_latency():
    # the code written at edge w is judged from w+1; seven edges a bit
    assert logic.vote_slot(0, 0) == 1
    assert logic.vote_slot(0, 4) == 5
    assert logic.vote_slot(1, 0) == 8
    assert logic.vote_slot(6, 4) == 47
    assert len(set(logic.VOTE_SLOTS)) == 35 and max(logic.VOTE_SLOTS) < logic.DECS


def test_trip_function_known_values():
    w = [0.4, 0.8, 1.6, 3.2, 6.4, 12.8, 25.6]
    trip = logic.trip_function(-2.0, w, 0.2, 0.1)
    assert trip(64) == pytest.approx(-2.1)
    assert trip(65) == pytest.approx(-1.7)
    assert trip(63) == pytest.approx(-2.1 - 25.6 + 25.2)
    assert trip(0) == pytest.approx(-27.7)
    assert trip(127) - trip(0) == pytest.approx(sum(w))


def test_directed_votes_set_their_neighbours_against_them():
    patterns = [(1, 0, 1, 0, 1), (0, 1, 0, 1, 0)]
    noise = logic.directed_noise(patterns)
    votes = [noise[logic.vote_slot(b, j)] > 0 for b in range(2) for j in range(5)]
    assert votes == [True, False, True, False, True, False, True, False, True, False]
    # before and after the first bit: against its last and first votes
    assert noise[0] < 0 and noise[6] < 0
    # before and after the second
    assert noise[7] > 0 and noise[13] > 0


def test_patterns_cover_both_sides_of_the_threshold():
    patterns = logic.vote_patterns()
    assert sorted(sum(p) for p in patterns) == [2] * 10 + [3] * 10
    assert len(set(patterns)) == 20


def test_write_vectors_round_trip(tmp_path):
    r = dict(rec(logic.KIND_NOISE, 41, ideal=42), offset=-1.25e-3, half=0.2, mode=0.3,
             weights=[0.1 * (i + 1) for i in range(7)], noise=[1.0 / 3] * logic.DECS)
    path = tmp_path / "v.txt"
    logic.write_vectors(str(path), [r], hold=5)
    lines = path.read_text().split("\n")
    assert lines[0] == "1 5" and lines[2] == "end"
    words = lines[1].split()
    assert words[:5] == ["0", "1", "42", "41", "0"]
    assert float(words[5]) == -1.25e-3 and float(words[-1]) == 1.0 / 3
    assert len(words) == 5 + 3 + 7 + logic.DECS


# ---- end to end, Icarus ----------------------------------------------------

def test_bench_end_to_end(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py")],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(ln.split(" = ") for ln in run.stdout.split("\n") if " = " in ln)
    assert set(figures) == {"calibrations", "failures", "unknown_outputs"}
    assert int(figures["calibrations"]) == logic.N_ZERO + logic.N_NOISE + logic.N_ENDS + 3
    assert figures["unknown_outputs"] == "0"

    # The listed miss of the logic_bench row is near_ideal, which depends on
    # the noise draws as well as on the logic; any other failure is new.
    fails = [ln for ln in run.stderr.split("\n") if ln.startswith("FAIL")]
    assert len(fails) == int(figures["failures"])
    assert all(" check near_ideal: " in ln for ln in fails), fails


def test_truncated_vectors_give_no_summary(tmp_path):
    import shutcal_model as model
    records = logic.build_vectors(model)[:3]
    path = tmp_path / "v.txt"
    logic.write_vectors(str(path), records)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    out = logic.run_icarus([logic.TB, logic.RTL], str(tmp_path), "tb", ["+vectors=" + str(path)])
    assert "summary" not in out
    with pytest.raises(logic.BenchError):
        logic.parse_tb(out, records)
