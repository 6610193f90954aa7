* ----------------------------------------------------------------------------
* shutcal_srlatch: output latch, q = 1 means inp > inn
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_srlatch op on q qb vdd vss

* input inverters: the only load on op/on; reset high with op/on every cycle, so
* the load does not hold the last decision (a NOR latch on op/on gave a history
* term of +0.12 mV at fast_hot: notes/srlatch-history.md)
xni opb op  vss vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xpi opb op  vdd vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
xnj onb on  vss vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
xpj onb on  vdd vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1

* q = NAND(opb, qb)
xn1 q   opb ns1 vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xn2 ns1 qb  vss vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp1 q   opb vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp2 q   qb  vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1

* qb = NAND(onb, q)
xn3 qb  onb ns3 vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xn4 ns3 q   vss vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xp3 qb  onb vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
xp4 qb  q   vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1
.ends shutcal_srlatch
