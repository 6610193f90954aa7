* shutcal: self-calibrating column comparator, analog top.
* Included by the benches (never a listed cell). Blocks, one a file:
*   shutcal_tgsw     input switches (series TGs, shunt TGs to vcmp/vcmn in calibration)
*   shutcal_clkdrv   clock driver: ck (stage 1), ckb (stage 2)
*   shutcal_input    integrating input stage
*   shutcal_trim     7-bit switched-MOS-capacitor trim array on dip/din
*   shutcal_latch    latch stage
*   shutcal_srlatch  output latch (inverters, NAND SR latch): q = 1 means inp > inn
* Pins: cal = 1 calibrates (inputs off, xp/xn on vcmp/vcmn, -1/2 step);
* t6..t0 is the offset-binary trim code (64 = midscale + 1/2 step).
*
* The c_w* capacitors are ESTIMATED WIRE LOADS of the first floorplan, not
* devices: they stand for routing until the core is drawn and extracted.
.subckt shutcal inp inn vcmp vcmn clk cal t6 t5 t4 t3 t2 t1 t0 q qb vdd vss
xsw  inp inn vcmp vcmn cal xp xn vdd vss shutcal_tgsw
xck  clk ck ckb vdd vss shutcal_clkdrv
xin  xp xn dip din ck vdd vss shutcal_input
xtr  dip din t6 t5 t4 t3 t2 t1 t0 cal vdd vss shutcal_trim
xla  dip din op on ckb vdd vss shutcal_latch
xsr  op on q qb vdd vss shutcal_srlatch
* estimated wire loads (fF): switch to pair gates, 15 um of metal 1/2
c_wxp xp vss 3f
c_wxn xn vss 3f
* integration nodes across the trim array (about 25 um each)
c_wdip dip vss 5f
c_wdin din vss 5f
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
