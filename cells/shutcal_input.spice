* ----------------------------------------------------------------------------
* shutcal_input: integrating input stage of the comparator
* ----------------------------------------------------------------------------
* Junction areas: the kit computes as/ad/ps/pd from w and ng (as=0).
* Sizes from the energy round, evaluation 6 (sizing/size.log), on the 10 nm
* drawing grid; the pair from the offset-area resize (notes/cells-overview.md).
.subckt shutcal_input xp xn dip din ck vdd vss

* input pair: W*L 2.35 um2 a device; moderate inversion, I/gm 63 to 120 mV over the
* corners (noise bench, pair_i_over_gm_mv)
xm1 dip xp tail vss sg13_lv_nmos w=8.4u   l=0.28u ng=6
xm2 din xn tail vss sg13_lv_nmos w=8.4u   l=0.28u ng=6

* clocked tail: limits the current, so the trim step spreads less over corners;
* wide for I/gm at slow_cold (range) and a short latch-stage crowbar (energy)
xm0 tail ck vss vss  sg13_lv_nmos w=3.52u  l=0.3u  ng=1

* precharge: must finish in the reset phase at slow_cold on the node with the
* most trim capacitance, or it cancels part of the trim and leaves a history term
* (history bench at slow_cold)
xm3 dip ck vdd vdd   sg13_lv_pmos w=0.8u   l=0.13u ng=1
xm4 din ck vdd vdd   sg13_lv_pmos w=0.8u   l=0.13u ng=1
.ends shutcal_input
