# ----------------------------------------------------------------------------
# test_bisect.py: known answers of benches/trip_bisect.ctl
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# an ideal comparator with a set trip point stands in for the IP
def run_case(tmp_path, vos, lo=-0.15, hi=0.15):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    src = open(os.path.join(ROOT, "tests", "cases", "bisect_known.sp")).read()
    deck = (src.replace("VOS", repr(vos)).replace("BLO", repr(lo)).replace("BHI", repr(hi))
            .replace("SCRIPT", os.path.join(ROOT, "benches", "trip_bisect.ctl")))
    p = tmp_path / "case.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], cwd=tmp_path, capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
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
