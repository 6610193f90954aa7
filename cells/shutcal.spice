* shutcal: self-calibrating column comparator, analog top.
* Included by the benches (never a listed cell). Blocks, one a file:
*   shutcal_tgsw     input switches (series TGs, shunt TGs to vcmp/vcmn in calibration)
*   shutcal_clkdrv   clock driver: ck (stage 1), ckb (stage 2)
*   shutcal_core     the drawn core (layout/shutcal_core.tcl): integrating input
*                    stage, 7-bit switched-MOS-capacitor trim array on dip/din
*                    and latch stage (cells/shutcal_core.spice)
*   shutcal_srlatch  output latch (inverters, NAND SR latch): q = 1 means inp > inn
* Pins: cal = 1 calibrates (inputs off, xp/xn on vcmp/vcmn, -1/2 step);
* t6..t0 is the offset-binary trim code (64 = midscale + 1/2 step).
*
* The c_w* capacitors are ESTIMATED WIRE LOADS of the first floorplan, not
* devices: they stand for routing outside the drawn core, whose own wiring
* (dip and din included) comes from its extraction.
.subckt shutcal inp inn vcmp vcmn clk cal t6 t5 t4 t3 t2 t1 t0 q qb vdd vss
xsw  inp inn vcmp vcmn cal xp xn vdd vss shutcal_tgsw
xck  clk ck ckb vdd vss shutcal_clkdrv
xco  xp xn ck ckb cal t6 t5 t4 t3 t2 t1 t0 op on vdd vss shutcal_core
xsr  op on q qb vdd vss shutcal_srlatch
* estimated wire loads (fF): switch to pair gates, 15 um of metal 1/2
c_wxp xp vss 3f
c_wxn xn vss 3f
* latch outputs to the SR latch
c_wop op vss 1.5f
c_won on vss 1.5f
* clock lines: ck to the stage-1 tail and precharge, ckb to the stage-2 tail
c_wck ck vss 4f
c_wckb ckb vss 2f
* outputs to the pin
c_wq q vss 1.5f
c_wqb qb vss 1.5f
.ends shutcal
