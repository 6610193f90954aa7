* ----------------------------------------------------------------------------
* shutcal: analog top of the self-calibrating comparator
* ----------------------------------------------------------------------------
* Included by the benches, never a listed cell (a listed parent hides its
* child's layout). The c_w* capacitors are estimated wire loads outside the
* drawn core, not devices (notes/cells-overview.md).
.subckt shutcal inp inn vcmp vcmn clk cal t6 t5 t4 t3 t2 t1 t0 q qb vdd vss
xsw  inp inn vcmp vcmn cal xp xn vdd vss shutcal_tgsw
xck  clk ck ckb vdd vss shutcal_clkdrv
xco  xp xn ck ckb cal t6 t5 t4 t3 t2 t1 t0 op on vdd vss shutcal_core
xsr  op on q qb vdd vss shutcal_srlatch

* ---- Estimated wire loads (fF) ---------------------------------------------
* switch to pair gates, 15 um of metal 1/2
c_wxp xp vss 3f
c_wxn xn vss 3f
* latch outputs to the SR latch
c_wop op vss 1.5f
c_won on vss 1.5f
* ck to stage-1 tail and precharge, ckb to stage-2 tail
c_wck ck vss 4f
c_wckb ckb vss 2f
* outputs to the pin
c_wq q vss 1.5f
c_wqb qb vss 1.5f
.ends shutcal
