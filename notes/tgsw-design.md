# tgsw: switch and driver design

This note holds the design reasoning that used to head cells/shutcal_tgsw.spice. The cell
itself keeps short labels beside its devices.

**Modes.** At cal = 0 the inputs reach xp and xn through series transmission gates and the
shunt gates are open. At cal = 1 the series gates are open, and xp and xn are held on vcmp
and vcmn through shunt transmission gates. The inputs come from a 1 kOhm source at a common
mode of vdd/2, and vcmp and vcmn are tied together in a column. xp and xn drive the gates of
the input pair, which load each of them with about 12 fF and return 1-3 fC of kickback a
decision. calb is made inside the cell.

**Body.** The NMOS bulks are on vss (the substrate) and the PMOS bulks on vdd (their n-well on
the supply). The cell uses no isolated well, so no body follows its source. At mid-rail both
devices carry about 0.5 V of reverse body bias, which is why the switches are wide and long.

**Junctions.** Every device is given w, l and ng only (as=ad=0). The cell relies on the kit's
sg13_lv_nmos and sg13_lv_pmos subcircuits to compute junction areas and perimeters from w and
ng. Where ng is even, the drain (the inner and smaller diffusion) faces xp or xn.

**Switch size.** All eight switch devices (series and shunt, NMOS and PMOS) have one size at
L = 0.4 um, set by Ron matching rather than by Ron. Ron mismatch times kickback charge is an
offset that differs between the modes. The shunt gates therefore have the series size, so
that each mode adds the same Ron mismatch and the same load. The details are as follows.

- L = 0.4 um: the kit's lv NMOS has a strong reverse short-channel effect. At slow_cold its
  Ron*W is lowest near L = 0.4 um (about 35 % below L = 0.2 um), so the longer gate buys area
  (sigma Vt) at no cost in Ron.
- The NMOS has one finger, because Ron*W falls with finger width (wide fingers conduct
  better). 8 um is inside the model's 10 um finger limit.
- The PMOS has half the NMOS width. At mid-rail it carries under 10 % of the current at
  slow_cold, but it holds the series Ron under 4.5 kOhm over the whole rail there (the peak is
  at 0.65*vdd; a 2 um PMOS let it reach 7.6 kOhm), and it cancels part of the NMOS overlap
  charge.
- The series Ron is 1.06 kOhm at slow_cold mid-rail (the limit is 2 kOhm). W*L = 3.2 um2 gives
  a Ron mismatch between the p and n paths of sigma about 3 % at slow_cold and 1.5 % at typ.
- The shunt gates add their own mismatch to the mode term: sigma about 43 Ohm at slow_cold and
  12 Ohm at typ, or about 0.03 mV and 0.05 mV input-referred with this project's input stage
  (20 seeds, switch mismatch only).
- The cell loads xp and xn with about 35 fF at typ (junctions 6.5 fF, overlaps 13 fF, the
  channel of the gate that is on the rest), the same in both modes. It does not slow the
  decision: with the input stage and latch of this project, 4 um / 2 um switches (17 fF,
  higher Ron) gave a slower ck-to-op delay at slow_cold (1.01 ns against 0.96 ns), because
  the kickback dip on xp grows.

notes/tgsw-ron-matching.md records the first size, which met Ron but not Ron matching.

**Drivers.** cal reaches cal_i through I1, n1 and I4, and calb_i through TGD, n2 and I3. TGD is
an always-on pass gate made of I1's two devices, so its delay tracks I1's over the corners,
and cal_i and calb_i cross within 40 ps of each other at every corner. A third inverter in
place of TGD left calb_i 30-95 ps late, and the gates made before they broke
(notes/tgsw-make-before-break.md). Each switch turns off early in its gate's edge and on late
in it, because the signal sits at mid-rail. With that skew the series and shunt gates break
before they make at every corner. I3 and I4 are equal inverters into equal loads (two 8 um
NMOS and two 4 um PMOS switch gates each, 35-65 fF small-signal with the state). Their 10-90 %
edges are 90-100 ps at typ and under 145 ps at slow. The cal pin sees I1, and I3's input
through TGD: about 16 fF at typ.

**Where the figures come from.** The figures above are from schematic simulations of the
netlist (ngspice 45, the kit's corner models, mismatch from its *_mismatch sections, 199 seeds
at typ and slow_cold). sizing/shutcal_tgsw_ron.sp prints the Ron figures. The mismatch, load,
skew and break-before-make figures came from design-time decks that the project does not
keep.
