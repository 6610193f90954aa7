* ----------------------------------------------------------------------------
* shutcal_core: input stage, trim array and latch stage
* ----------------------------------------------------------------------------
* Drawn by layout/shutcal_core.tcl, which labels dip and din, so benches can
* still probe them in the extracted core.
.include shutcal_input.spice
.include shutcal_trim.spice
.include shutcal_latch.spice

.subckt shutcal_core xp xn ck ckb cal t6 t5 t4 t3 t2 t1 t0 op on vdd vss
xin xp xn dip din ck vdd vss shutcal_input
xtr dip din t6 t5 t4 t3 t2 t1 t0 cal vdd vss shutcal_trim
xla dip din op on ckb vdd vss shutcal_latch
.ends shutcal_core
