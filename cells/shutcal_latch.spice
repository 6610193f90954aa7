* shutcal_latch: latch stage (stage 2) of the double-tail comparator.
* ck=0 (ckb=1): tail off; dip/din at vdd hold op and on low through m5/m6.
* ck=1 (ckb=0): tail on; as dip and din fall, the side whose node falls first
*       (dip when xp > xn) releases its output first: op rises, on stays low.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_latch dip din op on ckb vdd vss
* PMOS tail: sets regeneration current, 2 um for about 0.45 ns regeneration
xm0 ptail ckb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
* cross-coupled pair, PMOS side
xm1 op on ptail vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xm2 on op ptail vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* cross-coupled pair, NMOS side
xm3 op on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 on op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* input and reset devices: gates on dip/din (about 1.5 fF each on stage 1)
xm5 op dip vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xm6 on din vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends shutcal_latch
