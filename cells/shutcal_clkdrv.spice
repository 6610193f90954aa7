* ----------------------------------------------------------------------------
* shutcal_clkdrv: clock driver of the comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_clkdrv clk ck ckb vdd vss
* stage a: small, so the clk pin loads its source lightly (about 3 fF)
xna clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa clkb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* stage b: drives ck; 1.06/2.42 um (was 1.5/3.0), sizer round 1, evaluation 19 (sizing/size.log)
xnb ck clkb vss vss sg13_lv_nmos w=1.06u l=0.13u ng=2
xpb ck clkb vdd vdd sg13_lv_pmos w=2.42u l=0.13u ng=2
* stage c: weak pull-down (ckb falls about 70 ps after ck at slow_cold): the stage-2 tail opens
* while dip/din are still high, none of that time is on the decision path, and less crowbar;
* strong pull-up so stage 2 shuts fast at reset; 1.8 um of gate on ck instead of 4.5 um
* (clock driver 42 fJ instead of 50 fJ at typ)
xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpc ckb ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends shutcal_clkdrv
