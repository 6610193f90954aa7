* ----------------------------------------------------------------------------
* shutcal_clkdrv: clock driver of the comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_clkdrv clk ck ckb vdd vss

* stage a: small, about 3 fF on the clk pin
xna clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa clkb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

* stage b: drives ck; sizer round 1, evaluation 19
xnb ck clkb vss vss sg13_lv_nmos w=1.06u l=0.13u ng=2
xpb ck clkb vdd vdd sg13_lv_pmos w=2.42u l=0.13u ng=2

* stage c: weak pull-down, ckb 70 ps late at slow_cold, off the decision path and
* with less crowbar; strong pull-up shuts stage 2 fast (notes/cells-overview.md)
xnc ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpc ckb ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends shutcal_clkdrv
