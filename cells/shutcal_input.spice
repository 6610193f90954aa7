* shutcal_input: integrating input stage (stage 1) of the double-tail comparator.
* ck=0: dip and din precharged to vdd, tail off.
* ck=1: the NMOS pair discharges dip (pair side xp) and din (pair side xn); a
*       larger xp discharges dip faster. The tail is a small, long device that
*       limits the current, so the pair stays in weak-to-moderate inversion at
*       every corner (trim step spread, design review R8).
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_input xp xn dip din ck vdd vss
* input pair: W*L = 2.35 um2 each (was 1.2) -> sigma(dVth) 2.5 mV a device, 3.6 mV the pair;
* W/L = 30 kept, so the inversion level is unchanged: I/gm 59 mV at slow_cold to 111 mV at
* fast_hot, ratio 1.9 (R8: <= 2.6). L = 0.28 um (was 0.2): the kit's reverse short-channel
* effect lowers Vth, so the tail gets more drain voltage and more current at slow_cold.
* Schematic figures: raw offset sigma 6.16 mV with the latch-stage resize (typ 27 C 1.08 V,
* code 64, 30 samples, switches and 1 kOhm in front; offset bench, CI run of 2026-12-25)
xm1 dip xp tail vss sg13_lv_nmos w=8.4u l=0.28u ng=6
xm2 din xn tail vss sg13_lv_nmos w=8.4u l=0.28u ng=6
* clocked tail: current limit, about 160 uA at typ and 74 uA at slow_cold (drains 0.2 V below vdd);
* W = 1.4 um: dip reaches the latch release sooner and the latch-stage crowbar is shorter.
* Schematic figures with this pair (delay and trim benches, CI run of 2026-12-25): delay
* 1.11 ns at slow_cold, 1.16 ns at slow; largest trim step 1.09 mV at fast_hot
xm0 tail ck vss vss sg13_lv_nmos w=1.4u l=0.3u ng=1
* precharge: 0.4 um (was 0.6): less ck load and less clock kick on dip/din. In 2 ns of
* reset phase it leaves dip/din 2-3 mV short of vdd (typ), more on the side with more trim
* capacitance; the same in calibration and normal mode, so calibration takes it in
* (notes: trip-first-decision)
xm3 dip ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xm4 din ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends shutcal_input
