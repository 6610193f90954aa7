# ----------------------------------------------------------------------------
# test_trip_run.py: known answers of benches/trip_run.ctl
# ----------------------------------------------------------------------------
import re

import pytest

from ngspice_case import run_case as run_deck


# an ideal comparator with a set trip point stands in for the IP
def run_case(tmp_path, vos, lo=-0.15, hi=0.15):
    out = run_deck(tmp_path, "trip_run_known.sp", "trip_run.ctl",
                   {"VOS": repr(vos), "BLO": repr(lo), "BHI": repr(hi)})
    values = {}
    for key in ("trip_v", "ok", "next_end"):
        m = re.search(rf"{key} = (\S+)", out)
        assert m, out
        values[key] = float(m.group(1))
    return values, out


@pytest.mark.parametrize("vos", [3.21e-3, -17.3e-3])
def test_bisection_finds_known_trip(tmp_path, vos):
    v, _ = run_case(tmp_path, vos)
    assert v["ok"] == 1
    assert v["trip_v"] == pytest.approx(vos, abs=0.05e-3)


def test_bisection_outside_bracket_is_flagged(tmp_path):
    v, _ = run_case(tmp_path, 0.3)
    assert v["ok"] == 0


def test_next_transient_runs_whole_and_keeps_saves(tmp_path):
    v, out = run_case(tmp_path, 1e-3)
    assert v["next_end"] == pytest.approx(20e-9, rel=1e-6)
    listing = out[out.rindex("Here are the vectors"):]
    assert re.search(r"^\s*q\s*:", listing, re.M), listing
    assert not re.search(r"^\s*inp\s*:", listing, re.M), listing
