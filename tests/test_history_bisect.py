# ----------------------------------------------------------------------------
# test_history_bisect.py: known answers of benches/history_bisect.ctl
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_case(tmp_path, vos, h, lo=-0.06, hi=0.06):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    src = open(os.path.join(ROOT, "tests", "cases", "history_known.sp")).read()
    deck = (src.replace("VOS", repr(vos)).replace("=H ", f"={h!r} ")
            .replace("BLO", repr(lo)).replace("BHI", repr(hi))
            .replace("SCRIPT", os.path.join(ROOT, "benches", "history_bisect.ctl")))
    p = tmp_path / "case.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], cwd=tmp_path, capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    found = {}
    for first in (0, 1):
        m = re.search(rf"after{first} = (\S+) (\S+)", out)
        assert m, out
        found[first] = (float(m.group(1)), float(m.group(2)))
    return found


@pytest.mark.parametrize("vos, h", [(0.31e-3, -0.13e-3), (-2.7e-3, 0.29e-3)])
def test_history_known_sign_and_size(tmp_path, vos, h):
    found = run_case(tmp_path, vos, h)
    assert found[0][1] == 1 and found[1][1] == 1
    assert found[0][0] == pytest.approx(vos - h, abs=0.02e-3)
    assert found[1][0] == pytest.approx(vos + h, abs=0.02e-3)
    assert found[1][0] - found[0][0] == pytest.approx(2 * h, abs=0.04e-3)


def test_history_outside_bracket_is_flagged(tmp_path):
    found = run_case(tmp_path, 0.08, 0.1e-3)
    assert found[0][1] == 0 and found[1][1] == 0
