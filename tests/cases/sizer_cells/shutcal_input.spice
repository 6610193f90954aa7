* shutcal_input: input stage template for the sizer's tests (tests/test_sizer.py)
.subckt shutcal_input xp xn dip din ck vdd vss
xm1 dip xp tail vss sg13_lv_nmos w=8.4u l=0.28u ng=6
xm2 din xn tail vss sg13_lv_nmos w=8.4u l=0.28u ng=6
xm0 tail ck vss vss sg13_lv_nmos w=1.4u l=0.3u ng=1
xm3 dip ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xm4 din ck vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
.ends shutcal_input
