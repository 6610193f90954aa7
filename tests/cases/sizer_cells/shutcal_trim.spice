* shutcal_trim: a two-bit trim array template for the sizer's tests (tests/test_sizer.py)
.subckt shutcal_trim dip din t1 t0 vdd vss
xi0n tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi0p tb0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp0_0 tb0 dip tb0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1
xcn0_0 t0 din t0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1
xcp1_0 t1 dip t1 vss sg13_lv_nmos w=0.30u l=0.18u ng=2
xcn1_0 t1 din t1 vss sg13_lv_nmos w=0.30u l=0.18u ng=2
xcdum vdd dip vdd vss sg13_lv_nmos w=0.15u l=0.18u ng=1
.ends shutcal_trim
