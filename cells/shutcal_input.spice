* shutcal_input: integrating input stage (stage 1) of the double-tail comparator.
* ck=0: dip and din precharged to vdd, tail off.
* ck=1: the NMOS pair discharges dip (pair side xp) and din (pair side xn); a
*       larger xp discharges dip faster. The tail is a small, long device that
*       limits the current, so the pair stays in weak-to-moderate inversion at
*       every corner (trim step spread, design review R8).
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_input xp xn dip din ck vdd vss
* input pair: W*L = 1.2 um2 each -> sigma(dVth) 3.6 mV a device, 5.0 mV the pair;
* W/L = 30: I/gm 55 mV at slow_cold to 111 mV at fast_hot, ratio 2.0 (R8: <= 2.6)
xm1 dip xp tail vss sg13_lv_nmos w=6u l=0.2u ng=6
xm2 din xn tail vss sg13_lv_nmos w=6u l=0.2u ng=6
* clocked tail: current limit, about 130 uA at typ and 46 uA at slow_cold (drains 0.2 V below vdd);
* W = 1.4 um (was 1.0): dip reaches the latch release sooner, delay 1.08 ns at slow_cold,
* and the latch-stage crowbar is shorter; I/gm at fast_hot rises 9 % (end trim step 1.11 mV)
xm0 tail ck vss vss sg13_lv_nmos w=1.4u l=0.3u ng=1
* precharge: about 2 ns of reset phase for about 45 fF -> 0.4 um suffices (was 0.6):
* less ck load and less clock kick on dip/din
xm3 dip ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xm4 din ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends shutcal_input
