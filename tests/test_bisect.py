# ----------------------------------------------------------------------------
# test_bisect.py: known answers of benches/trip_bisect.ctl
# ----------------------------------------------------------------------------
import re

import pytest

from ngspice_case import run_case as run_deck


# an ideal comparator with a set trip point stands in for the IP
def run_case(tmp_path, vos, lo=-0.15, hi=0.15):
    out = run_deck(tmp_path, "bisect_known.sp", "trip_bisect.ctl",
                   {"VOS": repr(vos), "BLO": repr(lo), "BHI": repr(hi)})
    trip = re.search(r"trip_v = (\S+)", out)
    ok = re.search(r"ok = (\S+)", out)
    assert trip and ok, out
    return float(trip.group(1)), float(ok.group(1))


@pytest.mark.parametrize("vos", [3.21e-3, -17.3e-3])
def test_bisection_finds_known_trip(tmp_path, vos):
    trip, ok = run_case(tmp_path, vos)
    assert ok == 1
    assert trip == pytest.approx(vos, abs=0.05e-3)


def test_bisection_outside_bracket_is_flagged(tmp_path):
    trip, ok = run_case(tmp_path, 0.3)
    assert ok == 0
