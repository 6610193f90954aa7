* ----------------------------------------------------------------------------
* shutcal_latch: latch stage of the double-tail comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_latch dip din op on ckb vdd vss
* PMOS tail: regeneration current against the crowbar through xm5/xm6 while dip/din
* are high; 1.42 um (was 2.0), sizer round 1, evaluation 19 (sizing/size.log)
xm0 ptail ckb vdd vdd sg13_lv_pmos w=1.42u l=0.13u ng=2
* cross-coupled pair, PMOS side: 1.4/0.18 um (was 1.0/0.13, W*L doubled, W/L about the same):
* at 1.0/0.13 this pair alone gave 3.1 mV of raw offset sigma (schematic, seeds 1-30,
* notes: core-offset-area); it adds gate load on op/on
xm1 op on ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1
xm2 on op ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1
* cross-coupled pair, NMOS side: 0.7/0.18 um (was 0.5/0.13, W*L doubled): about 1.4 mV of
* raw offset sigma at the old size (latch stage 5.1 mV less xm5/xm6 and xm1/xm2, same runs)
xm3 op on vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1
xm4 on op vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1
* input and reset devices: gates on dip/din; 1.04 um, sizer round 1, evaluation 19
* (sizing/size.log); a larger device holds op/on low longer (notes: core-raw-offset)
xm5 op dip vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1
xm6 on din vss vss sg13_lv_nmos w=1.04u l=0.13u ng=1
.ends shutcal_latch
