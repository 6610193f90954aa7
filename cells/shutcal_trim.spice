* shutcal_trim: 7-bit offset-binary trim array of switched NMOS capacitors on the
* two integration nodes (design review R1, R4, R9).
* Every capacitor is one kind of unit finger, gate on the node, source and drain
* tied to a drive line, bulk on vss, all at one L, so every bit is built alike.
* A finger whose drive line is low is inverted (gate at dip/din near vdd): it adds
* its oxide capacitance. A finger whose drive line is high is off: only overlap.
* Bit i: 2^i fingers on dip driven by tb_i (complement of t_i) and 2^i on din
* driven by tt_i (t_i buffered), so t_i = 1 adds capacitance to dip, dip falls
* slower and V_trip rises with code (T(code) rises).
* cal = 1 turns on one more unit on din: -1/2 step of V_trip during calibration only.
* One unit on dip, drive tied to vdd, matches its fixed overlap in normal mode.
* Mismatch: the kit draws one width and one length error (4 nm, 2 nm, not
* scaled by m) for each instance and shares it over its m copies, and one
* threshold error scaled by 1/sqrt(m W L). A bit of n fingers is therefore
* built of k instances of a fingers (ng = a) times a copies (m = a), n = k a^2:
* its width error then has the statistics of n independent fingers; the length
* error is shared by a^2 fingers, a pessimistic model (notes: trim-carry-dnl).
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_trim dip din t6 t5 t4 t3 t2 t1 t0 cal vdd vss
* unit finger: W = 0.15 um (minimum), L = 0.18 um: Cu about 0.4 fF inverted; largest step
* 0.64 mV (slow_cold) to 1.09 mV (fast_hot), range 27.0 mV at slow_cold against 24 mV
* (schematic; trim bench, CI run of 2026-12-25)
* bit 0: 1 unit a side (one finger); drivers sink the channel charge of 1 unit (tau under 15 ps)
xi0n tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi0p tb0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb0n tt0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb0p tt0 tb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp0 tb0 dip tb0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xcn0 tt0 din tt0 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
* bit 1: 2 units a side (2 single fingers); drivers sink the channel charge of 2 units (tau under 15 ps)
xi1n tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p tb1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb1n tt1 tb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1p tt1 tb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp1_0 tb1 dip tb1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xcp1_1 tb1 dip tb1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xcn1_0 tt1 din tt1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
xcn1_1 tt1 din tt1 vss sg13_lv_nmos w=0.15u l=0.18u ng=1 m=1
* bit 2: 4 units a side (1 block of 2 fingers x 2 copies); drivers sink the channel charge of 4 units (tau under 15 ps)
xi2n tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p tb2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb2n tt2 tb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb2p tt2 tb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp2 tb2 dip tb2 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
xcn2 tt2 din tt2 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
* bit 3: 8 units a side (2 blocks of 2 fingers x 2 copies); drivers sink the channel charge of 8 units (tau under 15 ps)
xi3n tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb3n tt3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3p tt3 tb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcp3_0 tb3 dip tb3 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
xcp3_1 tb3 dip tb3 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
xcn3_0 tt3 din tt3 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
xcn3_1 tt3 din tt3 vss sg13_lv_nmos w=0.30u l=0.18u ng=2 m=2
* bit 4: 16 units a side (1 block of 4 fingers x 4 copies); drivers sink the channel charge of 16 units (tau under 15 ps)
xi4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi4p tb4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb4n tt4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4p tt4 tb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcp4 tb4 dip tb4 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn4 tt4 din tt4 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
* bit 5: 32 units a side (2 blocks of 4 fingers x 4 copies); drivers sink the channel charge of 32 units (tau under 15 ps)
xi5n tb5 t5 vss vss sg13_lv_nmos w=0.8u l=0.13u
xi5p tb5 t5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xb5n tt5 tb5 vss vss sg13_lv_nmos w=0.8u l=0.13u
xb5p tt5 tb5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xcp5_0 tb5 dip tb5 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcp5_1 tb5 dip tb5 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn5_0 tt5 din tt5 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn5_1 tt5 din tt5 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
* bit 6: 64 units a side (4 blocks of 4 fingers x 4 copies); drivers sink the channel charge of 64 units (tau under 15 ps)
xi6n tb6 t6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xi6p tb6 t6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xb6n tt6 tb6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xb6p tt6 tb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xcp6_0 tb6 dip tb6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcp6_1 tb6 dip tb6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcp6_2 tb6 dip tb6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcp6_3 tb6 dip tb6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn6_0 tt6 din tt6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn6_1 tt6 din tt6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn6_2 tt6 din tt6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
xcn6_3 tt6 din tt6 vss sg13_lv_nmos w=0.60u l=0.18u ng=4 m=4
* calibration half-step unit on din: drive = cal inverted, low while cal = 1
xicn calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xccal calb din calb vss sg13_lv_nmos w=0.15u l=0.18u m=1
* dummy unit on dip, always off: the same fixed overlap as the cal unit
xcdum vdd dip vdd vss sg13_lv_nmos w=0.15u l=0.18u m=1
.ends shutcal_trim
