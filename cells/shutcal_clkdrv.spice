* shutcal_clkdrv: clock driver of the shutcal comparator.
* ck  = clk buffered (two inverters): stage-1 tail and precharge gates.
* ckb = ck inverted (one more inverter): stage-2 PMOS tail, so stage 2 opens one
*       gate delay after stage 1 starts to integrate, never before.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
* Loads (first cut): ck about 12 fF (tail gate + two precharge PMOS + wire),
*                    ckb about 10 fF (stage-2 PMOS tail + wire).
.subckt shutcal_clkdrv clk ck ckb vdd vss
* stage a: small, so the clk pin loads its source lightly (about 3 fF)
xna clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa clkb clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* stage b: fan-out about 4 into ck (12 fF): 30 ps edges at typ
xnb ck clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xpb ck clkb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
* stage c: drives the stage-2 PMOS tail gate (about 10 fF)
xnc ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
xpc ckb ck vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2
.ends shutcal_clkdrv
