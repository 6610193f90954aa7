* shutcal_latch: latch stage (stage 2) of the double-tail comparator.
* ck=0 (ckb=1): tail off; dip/din at vdd hold op and on low through m5/m6.
* ck=1 (ckb=0): tail on; as dip and din fall, the side whose node falls first
*       (dip when xp > xn) releases its output first: op rises, on stays low.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_latch dip din op on ckb vdd vss
* PMOS tail: sets regeneration current, 2 um for about 0.45 ns regeneration
xm0 ptail ckb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
* cross-coupled pair, PMOS side: 1.4/0.18 um (was 1.0/0.13, W*L doubled, W/L about the same):
* at 1.0/0.13 this pair alone gave 3.1 mV of raw offset sigma (schematic, seeds 1-30,
* notes: core-offset-area); it adds gate load on op/on
xm1 op on ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1
xm2 on op ptail vdd sg13_lv_pmos w=1.4u l=0.18u ng=1
* cross-coupled pair, NMOS side: 0.7/0.18 um (was 0.5/0.13, W*L doubled): about 1.4 mV of
* raw offset sigma at the old size (latch stage 5.1 mV less xm5/xm6 and xm1/xm2, same runs)
xm3 op on vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1
xm4 on op vss vss sg13_lv_nmos w=0.7u l=0.18u ng=1
* input and reset devices: gates on dip/din (about 1.5 fF each on stage 1); 3.8 mV of raw
* offset sigma (schematic, seeds 1-30). Kept at 1.0/0.13: a larger device holds op/on low
* longer, costing delay and crowbar energy (notes: core-raw-offset, core-offset-area)
xm5 op dip vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm6 on din vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends shutcal_latch
