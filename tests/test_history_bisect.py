# ----------------------------------------------------------------------------
# test_history_bisect.py: known answers of benches/history_bisect.ctl
# ----------------------------------------------------------------------------
import re

import pytest

from ngspice_case import run_case as run_deck


def run_case(tmp_path, vos, h, lo=-0.06, hi=0.06):
    out = run_deck(tmp_path, "history_known.sp", "history_bisect.ctl",
                   {"VOS": repr(vos), "=H ": f"={h!r} ", "BLO": repr(lo), "BHI": repr(hi)})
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
