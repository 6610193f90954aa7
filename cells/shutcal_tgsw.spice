* ----------------------------------------------------------------------------
* shutcal_tgsw: input switches of the comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
* Bulks sit on the rails, so no body follows its source and the switches carry
* about 0.5 V of body bias at mid-rail. Figures are schematic (notes/tgsw-design.md).
.subckt shutcal_tgsw inp inn vcmp vcmn cal xp xn vdd vss

* ---- Cal drivers -----------------------------------------------------------
* I1: input inverter, stdcell inv_1 size
XI1N n1 cal vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XI1P n1 cal vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* TGD: always-on pass gate of I1's devices; its delay tracks I1's, so the
* switches break before they make (notes/tgsw-make-before-break.md)
XTDN n2 vdd cal vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XTDP n2 vss cal vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* I3, I4: equal line drivers (inv_4 size), edges 90-100 ps at typ
XI3N calb_i n2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XI3P calb_i n2 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XI4N cal_i n1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XI4P cal_i n1 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1

* ---- Series gates, on at cal = 0 -------------------------------------------
* one size for all eight switches, set by Ron matching: W*L 3.2 um2 gives 3 %
* Ron sigma at slow_cold; L 0.4 um has the lowest Ron*W there (Ron 1.06 kOhm)
XSNP xp calb_i inp vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XSNN xn calb_i inn vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
* PMOS: Ron under 4.5 kOhm across the rail at slow_cold, drain on xp/xn
XSPP xp cal_i inp vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
XSPN xn cal_i inn vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1

* ---- Shunt gates, on at cal = 1 --------------------------------------------
* series size: the same Ron mismatch and load in both modes
XHNP xp cal_i vcmp vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XHNN xn cal_i vcmn vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XHPP xp calb_i vcmp vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
XHPN xn calb_i vcmn vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
.ends
