************************************************************************
* shutcal_tgsw: input switches of the shutcal comparator (IHP SG13G2, sg13_lv MOS)
*
* cal=0 (normal):      inp-xp and inn-xn through series transmission gates, shunt gates open.
* cal=1 (calibration): series gates open, xp on vcmp and xn on vcmn through shunt transmission gates.
*
* Ports: inp inn   inputs, from a 1 kOhm source, common mode vdd/2
*        vcmp vcmn common-mode references (tied together in a column)
*        cal       1 = calibration; calb is made inside
*        xp xn     to the gates of the input pair (about 12 fF and 1-3 fC kickback each)
*
* Body: NMOS bulk on vss (the substrate), PMOS bulk on vdd (its n-well on the supply). The cell
* uses no isolated well, so no body follows its source: at mid-rail both devices carry about
* 0.5 V of reverse body bias, which is why the switches are wide and long (sizes below).
*
* Junctions: every device is given w, l, ng only (as=ad=0): the cell relies on the kit's
* sg13_lv_nmos/sg13_lv_pmos subcircuits computing junction areas and perimeters from w and ng.
* Where ng is even, the drain (d, the inner diffusion, the smaller one) faces xp/xn.
*
* Switch size: one size for all eight switch devices (series and shunt, NMOS and PMOS at
* L = 0.4 um), set by Ron matching rather than by Ron. Ron mismatch times kickback charge is
* an offset that differs between the modes; the shunt gates have the series size so that
* each mode adds the same Ron mismatch and the same load.
*   L = 0.4 um: the kit's lv NMOS has a strong reverse short-channel effect; at slow_cold its
*     Ron*W is lowest near L = 0.4 um (about 35 % below L = 0.2 um), so the longer gate buys
*     area (sigma Vt) at no cost in Ron.
*   NMOS one finger: Ron*W falls with finger width (wide fingers conduct better), 8 um is
*     inside the model's 10 um finger limit.
*   PMOS half the NMOS width: at mid-rail it carries under 10 % of the current at slow_cold,
*     but it holds the series Ron under 4.5 kOhm over the whole rail there (peak at 0.65*vdd;
*     a 2 um PMOS let it reach 7.6 kOhm) and cancels part of the NMOS overlap charge.
*   Load on xp/xn from the cell: about 35 fF at typ (junctions 6.5, overlaps 13, the on gate's
*     channel the rest), the same in both modes. It does not slow the decision: with the
*     input stage and latch of this project, 4 um / 2 um switches (17 fF, higher Ron) gave a
*     slower ck-to-op delay at slow_cold (1.01 ns against 0.96 ns), as xp's kickback dip grows.
*
* Drivers: cal -> I1 -> n1 -> I4 -> cal_i, and cal -> TGD -> n2 -> I3 -> calb_i. TGD is an
* always-on pass gate made of I1's two devices, so its delay tracks I1's over the corners and
* cal_i and calb_i cross within 40 ps of each other at every corner; a third inverter in place
* of TGD left calb_i 30-95 ps late and the gates made before they broke
* (notes: tgsw-make-before-break).
* Each switch turns off early in its gate's edge and on late in it (the signal sits at
* mid-rail), so with that skew the series and shunt gates break before they make at every
* corner. I3 and I4 are equal inverters into equal loads (two 8 um NMOS and two 4 um PMOS
* switch gates each, 35-65 fF small-signal with the state). The cal pin sees I1, and I3's
* input through TGD: about 16 fF at typ.
*
* Figures in these comments are from schematic simulations of this netlist (ngspice 45, the
* kit's corner models; mismatch from its *_mismatch sections, 199 seeds at typ and slow_cold).
* sizing/shutcal_tgsw_ron.sp prints the Ron figures; the mismatch, load, skew and
* break-before-make figures came from design-time decks that the project does not keep.
************************************************************************
.subckt shutcal_tgsw inp inn vcmp vcmn cal xp xn vdd vss
* ---- cal drivers ----
* I1: input inverter, stdcell inv_1 size
XI1N n1 cal vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XI1P n1 cal vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* TGD: always-on pass gate from I1's devices, delay-matched to I1
XTDN n2 vdd cal vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XTDP n2 vss cal vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* I3, I4: line drivers, equal (inv_4 size); 10-90 % edges 90-100 ps at typ, under 145 ps at slow
XI3N calb_i n2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XI3P calb_i n2 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XI4N cal_i n1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XI4P cal_i n1 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
* ---- series transmission gates (on at cal=0) ----
* Ron 1.06 kOhm at slow_cold mid-rail (limit 2 kOhm), set by matching: W*L = 3.2 um2 gives
* sigma(Ron p-n path)/Ron about 3 % at slow_cold, 1.5 % at typ (kit mismatch model)
XSNP xp calb_i inp vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XSNN xn calb_i inn vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
* PMOS: keeps Ron under 4.5 kOhm across the rail at slow_cold; two 2 um fingers, drain on xp/xn
XSPP xp cal_i inp vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
XSPN xn cal_i inn vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
* ---- shunt transmission gates (on at cal=1) ----
* the series size: same Ron (mismatch) in both modes, same load on xp/xn; the mode term
* adds the two gates' mismatch, sigma about 43 Ohm at slow_cold, 12 Ohm at typ: with this
* project's input stage about 0.03 mV and 0.05 mV input-referred (20 seeds, switch mismatch only)
XHNP xp cal_i vcmp vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XHNN xn cal_i vcmn vss sg13_lv_nmos w=8u l=0.4u ng=1 m=1
XHPP xp calb_i vcmp vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
XHPN xn calb_i vcmn vdd sg13_lv_pmos w=4u l=0.4u ng=2 m=1
.ends
