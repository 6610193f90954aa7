* ----------------------------------------------------------------------------
* shutcal_latch: latch stage of the double-tail comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_latch dip din op on ckb vdd vss

* PMOS tail: regeneration current against the crowbar through xm5/xm6 while
* dip/din are high; sizer round 1, evaluation 19
xm0 ptail ckb vdd vdd sg13_lv_pmos w=1.42u l=0.13u ng=2

* cross pair, PMOS: W*L doubled from 1.0/0.13 um, which alone gave 3.1 mV of raw
* offset sigma (notes/core-offset-area.md)
xm1 op on ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1
xm2 on op ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1

* cross pair, NMOS: W*L doubled from 0.5/0.13 um (1.4 mV of raw offset sigma)
xm3 op on vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1
xm4 on op vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1

* input and reset: sizer round 1, evaluation 19; a larger device holds op/on
* low longer (notes/core-raw-offset.md)
xm5 op dip vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1
xm6 on din vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1
.ends shutcal_latch
