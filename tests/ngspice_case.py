# ----------------------------------------------------------------------------
# ngspice_case.py: run a known-answer deck from tests/cases
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_case(tmp_path, case, script, words):
    """tests/cases/CASE with SCRIPT set to benches/SCRIPT and each word replaced;
    ngspice's output, which must end without error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = open(os.path.join(ROOT, "tests", "cases", case)).read()
    for old, new in list(words.items()) + [("SCRIPT", os.path.join(ROOT, "benches", script))]:
        deck = deck.replace(old, new)
    path = tmp_path / "case.sp"
    path.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    return out
