* ----------------------------------------------------------------------------
* shutcal_latch: latch stage of the double-tail comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_latch dip din op on ckb vdd vss

* PMOS tail: regeneration current against the crowbar through xm5/xm6 while
* dip/din are high; energy round, evaluation 6
xm0 ptail ckb vdd vdd sg13_lv_pmos w=1.14u l=0.13u ng=2

* cross pair, PMOS: L 0.18 um against 1.0/0.13 um, which alone gave 3.1 mV of raw
* offset sigma (notes/core-offset-area.md); W from the energy round, evaluation 6
xm1 op on ptail vdd sg13_lv_pmos w=1.31u l=0.18u ng=1
xm2 on op ptail vdd sg13_lv_pmos w=1.31u l=0.18u ng=1

* cross pair, NMOS: L 0.18 um against 0.5/0.13 um (1.4 mV of raw offset sigma);
* W from the energy round, evaluation 6
xm3 op on vss vss sg13_lv_nmos w=0.56u l=0.18u ng=1
xm4 on op vss vss sg13_lv_nmos w=0.56u l=0.18u ng=1

* input and reset: energy round, evaluation 6; a larger device holds op/on
* low longer (notes/core-raw-offset.md) and carries the largest raw offset term
xm5 op dip vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1
xm6 on din vss vss sg13_lv_nmos w=1.15u l=0.13u ng=1
.ends shutcal_latch
