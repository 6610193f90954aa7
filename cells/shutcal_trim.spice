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
* The fingers of a bit share one mismatch draw (m): a unit's Vth shift moves
* its inversion onset, not its oxide capacitance, so that is second order here.
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
.subckt shutcal_trim dip din t6 t5 t4 t3 t2 t1 t0 cal vdd vss
* unit finger: W = 0.15 um (minimum), L = 0.18 um: Cu about 0.4 fF inverted; step 0.47 to 1.11 mV
* bit 0: 1 unit a side; drivers sink the channel charge of 1 units (tau under 15 ps)
xi0n tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi0p tb0 t0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb0n tt0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb0p tt0 tb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp0 tb0 dip tb0 vss sg13_lv_nmos w=0.15u l=0.18u m=1
xcn0 tt0 din tt0 vss sg13_lv_nmos w=0.15u l=0.18u m=1
* bit 1: 2 units a side; drivers sink the channel charge of 2 units (tau under 15 ps)
xi1n tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p tb1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb1n tt1 tb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1p tt1 tb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp1 tb1 dip tb1 vss sg13_lv_nmos w=0.15u l=0.18u m=2
xcn1 tt1 din tt1 vss sg13_lv_nmos w=0.15u l=0.18u m=2
* bit 2: 4 units a side; drivers sink the channel charge of 4 units (tau under 15 ps)
xi2n tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p tb2 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xb2n tt2 tb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb2p tt2 tb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xcp2 tb2 dip tb2 vss sg13_lv_nmos w=0.15u l=0.18u m=4
xcn2 tt2 din tt2 vss sg13_lv_nmos w=0.15u l=0.18u m=4
* bit 3: 8 units a side; drivers sink the channel charge of 8 units (tau under 15 ps)
xi3n tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb3n tt3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3p tt3 tb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcp3 tb3 dip tb3 vss sg13_lv_nmos w=0.15u l=0.18u m=8
xcn3 tt3 din tt3 vss sg13_lv_nmos w=0.15u l=0.18u m=8
* bit 4: 16 units a side; drivers sink the channel charge of 16 units (tau under 15 ps)
xi4n tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi4p tb4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xb4n tt4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb4p tt4 tb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcp4 tb4 dip tb4 vss sg13_lv_nmos w=0.15u l=0.18u m=16
xcn4 tt4 din tt4 vss sg13_lv_nmos w=0.15u l=0.18u m=16
* bit 5: 32 units a side; drivers sink the channel charge of 32 units (tau under 15 ps)
xi5n tb5 t5 vss vss sg13_lv_nmos w=0.8u l=0.13u
xi5p tb5 t5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xb5n tt5 tb5 vss vss sg13_lv_nmos w=0.8u l=0.13u
xb5p tt5 tb5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xcp5 tb5 dip tb5 vss sg13_lv_nmos w=0.15u l=0.18u m=32
xcn5 tt5 din tt5 vss sg13_lv_nmos w=0.15u l=0.18u m=32
* bit 6: 64 units a side; drivers sink the channel charge of 64 units (tau under 15 ps)
xi6n tb6 t6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xi6p tb6 t6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xb6n tt6 tb6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xb6p tt6 tb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xcp6 tb6 dip tb6 vss sg13_lv_nmos w=0.15u l=0.18u m=64
xcn6 tt6 din tt6 vss sg13_lv_nmos w=0.15u l=0.18u m=64
* calibration half-step unit on din: drive = cal inverted, low while cal = 1
xicn calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u
xicp calb cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xccal calb din calb vss sg13_lv_nmos w=0.15u l=0.18u m=1
* dummy unit on dip, always off: the same fixed overlap as the cal unit
xcdum vdd dip vdd vss sg13_lv_nmos w=0.15u l=0.18u m=1
.ends shutcal_trim
