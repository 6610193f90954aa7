* shutcal_clkdrv: clock driver of the shutcal comparator.
* ck  = clk buffered (two inverters): stage-1 tail and precharge gates.
* ckb = ck inverted (one more inverter): stage-2 PMOS tail, so stage 2 opens one
*       gate delay after stage 1 starts to integrate, never before.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
* Loads: ck about 8 fF (tail gate + two precharge PMOS + stage c + wire),
*        ckb about 6 fF (stage-2 PMOS tail + wire).
.subckt shutcal_clkdrv clk ck ckb vdd vss
* stage a: small, so the clk pin loads its source lightly (about 3 fF)
xna clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa clkb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* stage b: fan-out about 3 into ck: clk 50% to ck 50% 0.11 ns at slow_cold
xnb ck clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xpb ck clkb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
* stage c: weak pull-down (ckb falls about 70 ps after ck at slow_cold): the stage-2 tail opens
* while dip/din are still high, none of that time is on the decision path, and less crowbar;
* strong pull-up so stage 2 shuts fast at reset; 1.8 um of gate on ck instead of 4.5 um
* (clock driver 42 fJ instead of 50 fJ at typ)
xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpc ckb ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends shutcal_clkdrv
