* shutcal_srlatch: NOR SR latch after the latch stage; op/on idle low, so the
* decision is held through the reset phase. S = op, R = on: q=1 means inp > inn.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_srlatch op on q qb vdd vss
* q = NOR(on, qb)
xn1 q on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 q1 on vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xp2 q qb q1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
* qb = NOR(op, q)
xn3 qb op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3 qb1 op vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xp4 qb q qb1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends shutcal_srlatch
