"""Tests of the energy split by block (benches/energy_split.py)."""
import os

import numpy as np
import pytest

import energy_split as es
import shutcal_meas as m

VDD, TPER, TCLK0, FIRST, COUNT = 1.2, 4e-9, 0.5e-9, 2, 4

TOP = """.subckt shutcal inp inn clk q vdd vss
xsw  inp inn xp xn vdd vss shutcal_tgsw
xck  clk ck ckb vdd vss shutcal_clkdrv
xco  xp xn ck ckb op on vdd vss shutcal_core
xsr  op on q qb vdd vss shutcal_srlatch
c_wq q vss 1.5f
.ends shutcal"""


# ---- ammeters --------------------------------------------------------------

def test_each_block_gets_its_own_supply_node():
    out = es.with_ammeters(TOP, "shutcal", es.TOP_BLOCKS, "e").split("\n")
    assert "xck clk ck ckb vdd_xck vss shutcal_clkdrv" in out
    assert "ve_xck vdd vdd_xck 0" in out
    assert out.index("ve_xck vdd vdd_xck 0") == out.index("xck clk ck ckb vdd_xck vss shutcal_clkdrv") + 1
    assert "c_wq q vss 1.5f" in out and out[-1] == ".ends shutcal"
    assert sum(l.startswith("ve_") for l in out) == 4


def test_missing_block_fails():
    text = TOP.replace("xsr  op on q qb vdd vss shutcal_srlatch\n", "")
    with pytest.raises(m.MeasureError, match="no instance xsr"):
        es.with_ammeters(text, "shutcal", es.TOP_BLOCKS, "e")


def test_block_without_vdd_fails():
    text = TOP.replace("xsw  inp inn xp xn vdd vss", "xsw  inp inn xp xn vcc vss")
    with pytest.raises(m.MeasureError, match="xsw has no vdd node"):
        es.with_ammeters(text, "shutcal", es.TOP_BLOCKS, "e")


def test_missing_subckt_fails():
    with pytest.raises(m.MeasureError, match="no .subckt shutcal_core"):
        es.with_ammeters(TOP, "shutcal_core", es.CORE_BLOCKS, "c")


# ---- split of a known supply current ---------------------------------------

def write_case(d, currents, q_ok=True):
    t = np.linspace(0, TCLK0 + (FIRST + COUNT + 1) * TPER, 2001)
    cols = {"time": t, "v(clk)": np.zeros_like(t)}
    k = np.floor((t - TCLK0) / TPER).astype(int)         # decision k read before edge k + 1
    q = np.where(k % 2 == 1, VDD, 0.0)
    cols["v(q)"] = q if q_ok else np.zeros_like(t)
    total = np.zeros_like(t)
    for inst, amps in currents.items():
        cols[f"i(v.x_dut.ve_{inst})"] = np.full_like(t, amps)
        total += amps
    cols["i(v_vdd)"] = -total
    names = ["time", "v(clk)", "v(q)", "i(v_vdd)"] + [n for n in cols if n.startswith("i(v.")]
    with open(os.path.join(d, "energy"), "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack([cols[n] for n in names]))
    with open(os.path.join(d, "plan.txt"), "w") as f:
        f.write(f"vdd {VDD}\ntper {TPER}\ntclk0 {TCLK0}\ntrip 0.0003 1\nfirst {FIRST}\ncount {COUNT}\n")


def figure_map(lines):
    return {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if " = " in l}


def test_known_currents_split(tmp_path):
    # 10 uA for 4 ns at 1.2 V: 48 fJ a decision; the clock driver draws twice the core
    write_case(tmp_path, {"xsw": 0.0, "xck": 20e-6, "xco": 10e-6, "xsr": 1e-6})
    f = figure_map(es.figures(str(tmp_path), core_split=False))
    assert f["energy_core_fj"] == pytest.approx(48.0, rel=1e-6)
    assert f["energy_clock_driver_fj"] == pytest.approx(96.0, rel=1e-6)
    assert f["energy_sr_latch_fj"] == pytest.approx(4.8, rel=1e-6)
    assert f["energy_switches_fj"] == 0.0
    assert f["energy_fj"] == pytest.approx(148.8, rel=1e-6)


def test_blocks_that_do_not_add_up_fail(tmp_path):
    write_case(tmp_path, {"xsw": 0.0, "xck": 20e-6, "xco": 10e-6, "xsr": 1e-6})
    path = os.path.join(tmp_path, "energy")
    names, data = m.read_table(path)
    data[:, names.index("i(v_vdd)")] *= 1.01
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data)
    with pytest.raises(m.MeasureError, match="the blocks add to"):
        es.figures(str(tmp_path), core_split=False)


def test_missing_ammeter_fails(tmp_path):
    write_case(tmp_path, {"xsw": 0.0, "xck": 20e-6, "xco": 10e-6})
    with pytest.raises(m.MeasureError, match="no vector"):
        es.figures(str(tmp_path), core_split=False)


def test_decisions_that_do_not_alternate_fail(tmp_path):
    write_case(tmp_path, {"xsw": 0.0, "xck": 20e-6, "xco": 10e-6, "xsr": 1e-6}, q_ok=False)
    with pytest.raises(m.MeasureError, match="did not alternate"):
        es.figures(str(tmp_path), core_split=False)
