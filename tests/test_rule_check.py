# ----------------------------------------------------------------------------
# test_rule_check.py: layout/rule_check.py on small written layouts
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rule_check.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def write(path, shapes, pins=()):
    """shapes: list of ((layer, datatype), x1, y1, x2, y2) in um; pins: label names on Metal1."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    for k, name in enumerate(pins):
        top.shapes(layout.layer(8, 25)).insert(db.DText(name, k, 0))
    layout.write(str(path))
    return str(path)


def run(path, *options):
    done = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


# ---- Pieces ----------------------------------------------------------------
def n_area(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size)]


def tie(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size), (PSD, x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]


def lines(layer, width, gap, run):
    return [(layer, 0, 0, run, width), (layer, 0, width + gap, run, 2 * width + gap)]


# ---- LU.b distance ---------------------------------------------------------
def test_clean(tmp_path):
    rc, figures = run(write(tmp_path / "clean.gds", n_area(0, 0) + tie(6, 0) + lines(METAL2, 0.5, 0.5, 4)))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(6.0, abs=0.01)
    assert figures["wide_space_violations"] == 0


def test_far_n_area(tmp_path):
    rc, figures = run(write(tmp_path / "far.gds", n_area(0, 0) + tie(25, 0)))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lub_max_um"] > 20


def test_diagonal_distance(tmp_path):
    # far corner (0, 0) to the tie's corner (4, 3)
    rc, figures = run(write(tmp_path / "diagonal.gds", n_area(0, 0) + tie(4, 3)))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_worst_of_two_areas(tmp_path, order):
    near, far = n_area(7, 0), n_area(-12, 0)
    shapes = (near + far if order == "near_first" else far + near) + tie(10, 0)
    rc, figures = run(write(tmp_path / f"two_{order}.gds", shapes))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(22.0, abs=0.01)


def test_n_area_in_well_is_not_counted(tmp_path):
    well_tap = [(NWELL, 29, -1, 32, 2)] + n_area(30, 0)
    rc, figures = run(write(tmp_path / "well.gds", n_area(0, 0) + tie(3, 0) + well_tap))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(3.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    rc, _ = run(write(tmp_path / "no_tie.gds", n_area(0, 0)))
    assert rc != 0


# ---- Wide-metal spacing ----------------------------------------------------
def test_wide_metal2_pair(tmp_path):
    rc, figures = run(write(tmp_path / "wide.gds", n_area(0, -3) + tie(2, -3) + lines(METAL2, 0.5, 0.22, 2.0)))
    assert rc == 0
    assert figures["wide_space_violations"] == 1


# A gap of 0.3 um beside wide Metal2 meets the 0.24 um rule, so it counts nothing.
@pytest.mark.parametrize("width, gap, run_um, expected", [
    (0.50, 0.30, 2.0, 0),
    (0.50, 0.23, 2.0, 1),
    (0.50, 0.23, 1.0, 0),   # run not above 1 um
    (0.50, 0.23, 1.01, 1),
    (0.20, 0.22, 2.0, 0),   # narrow lines: the base rule only
    (0.39, 0.22, 2.0, 0),   # at the width bound, not wider
    (0.40, 0.22, 2.0, 1),
])
def test_metal2_cases(tmp_path, width, gap, run_um, expected):
    path = write(tmp_path / "m2.gds", n_area(0, -3) + tie(2, -3) + lines(METAL2, width, gap, run_um))
    rc, figures = run(path)
    assert rc == 0
    assert figures["wide_space_violations"] == expected


def test_metal1_and_very_wide(tmp_path):
    shapes = n_area(0, -3) + tie(2, -3) + lines(METAL1, 0.35, 0.2, 2.0)
    shapes += [(METAL2, 0, 10, 12, 22), (METAL2, 0, 22.5, 12, 23)]   # 12 um wide, 0.5 gap, 12 um run
    rc, figures = run(write(tmp_path / "m1.gds", shapes))
    assert rc == 0
    assert figures["wide_space_violations"] == 2


# ---- Netlist of the measured circuit ---------------------------------------
def test_netlist_ports_match(tmp_path):
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\n+ vss\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    path = write(tmp_path / "pins.gds", n_area(0, 0) + tie(4, 0), pins=("a", "b", "vss"))
    rc, figures = run(path, "--netlist", str(netlist))
    assert rc == 0
    assert figures["lub_max_um"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("text", [
    ".subckt top a b vss c\n.ends\n",     # a port with no label
    ".subckt other a b vss\n.ends\n",     # another circuit
])
def test_netlist_mismatch_fails(tmp_path, text):
    netlist = tmp_path / "other.spice"
    netlist.write_text(text)
    path = write(tmp_path / "pins.gds", n_area(0, 0) + tie(4, 0), pins=("a", "b", "vss"))
    rc, figures = run(path, "--netlist", str(netlist))
    assert rc != 0
    assert not figures


def test_missing_netlist_fails(tmp_path):
    path = write(tmp_path / "pins.gds", n_area(0, 0) + tie(4, 0), pins=("a",))
    rc, _ = run(path, "--netlist", str(tmp_path / "absent.spice"))
    assert rc != 0


# ---- Inputs that must fail -------------------------------------------------
def test_missing_file_fails(tmp_path):
    rc, figures = run(str(tmp_path / "absent.gds"))
    assert rc != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    rc, figures = run(str(path))
    assert rc != 0
    assert not figures


def test_empty_layout_fails(tmp_path):
    rc, _ = run(write(tmp_path / "empty.gds", [(METAL1, 0, 0, 1, 1)]))
    assert rc != 0
