# Bench methods

This note holds the method descriptions that used to head the decks in benches/ and sizing/,
and the interfaces of the shared control scripts and include files. Each deck keeps its title
line, a banner and the caveats a reader needs. Unless a section says otherwise, the transistor
benches start from DC: the supply is up at t = 0 and the latches start from the operating
point.

## 1. Shared scripts and include files

**benches/trip_bisect.ctl** finds the trip point of the comparator by bisection, one transient
a step. It is sourced from a bench's .control block in the const plot. It sets the
differential input vd of two PWL sources, p at bis_vcm + vd/2 and n at bis_vcm - vd/2, runs
"tran bis_tstep bis_tstop" and reads node bis_out at the last time point. A value above
bis_vsup/2 means that vd is above the trip point. A bench reads the second decision of the
run, just after its reset phase began, which the SR latch holds. The first decision starts
from the operating point, where dip and din sit at vdd. In steady clocking the 2 ns precharge
leaves them a few mV short, more so on the larger capacitance. At code 127 (typ) the first
decision trips 1.3 mV away from the second, and the second agrees with the sixth within
0.04 mV (notes/trip-first-decision.md). Plots are kept, not destroyed, because destroying one
breaks d_cosim's outputs in later transients of the session
(notes/cosim-inputs-at-tran-start.md).

- In: the vectors bis_lo and bis_hi (V, the bracket), bis_steps, bis_vcm, bis_vsup, bis_tstep
  and bis_tstop, and the variables bis_p and bis_n (source names) and bis_out (node).
- Out: the vector bis_trip (V, the middle of the last bracket) and bis_ok, which is 1 only if
  both decisions were seen, so that the trip point lies inside the bracket.

**benches/trip_run.ctl** finds the same trip point in one transient, one clock edge a
bisection step, and is what the benches in CI use. Its first edge is a warm-up at the first
midpoint and is not read. After the decision of each later edge the transient pauses 2.3 ns
after that edge (a `stop when time` breakpoint, in the reset phase, with q held by the SR
latch), reads bis_out, moves the input to the next midpoint with a 50 ps ramp and resumes.
The transient ends at the last read. Each decision therefore follows the previous step's
decision at a nearby input, as a vote of the calibration follows the vote before it; the
history term that this brings is at most 0.02 mV at slow_cold (notes/trip-history.md). The
script clears every breakpoint before and after its run, because a stop left in place pauses
the next transient, and `delete all` also drops the .save list, which the caller restates
in bis_keep. ngspice warns that the first stop lies "in the past" (the time of the previous
transient); the stop still pauses the new transient at its first time point past 2.3 ns, which
is all that the read needs.

One run read edge by edge (the offset deck of typ sample 1 at 1.08 V from the CI run of commit
89dbe26, with the input pins, xp, xn, dip and din saved as well): the warm-up and the first step
both sit at 0 mV and give 0, the steps then go to 18.75, 9.38, 14.06, 11.72, 12.89, 13.48,
13.18, 13.04, 12.96 and 13.00 mV, q is 1 exactly when the step lies above the final 13.02 mV,
xp - xn follows the pins to 0.003 mV by 0.1 ns before each edge, and dip and din start every
evaluation within 0.3 mV of vdd and fall to the rail.

- In: as trip_bisect.ctl, with bis_tclk0 (first edge) and bis_tper in place of bis_tstop, and
  the variable bis_keep, the deck's saved vectors as a list, ( v(q) ... ).
- Out: bis_trip and bis_ok, as trip_bisect.ctl.

**benches/history_bisect.ctl** finds the trip point after a decision of a given sign, by
bisection. It is sourced from a bench's .control block in the const plot. Each step runs
"tran hist_tstep hist_tstop" with the differential input at hist_first's sign times hist_vpre
until hist_tmove, then at the test level (50 ps ramp). It reads node hist_out at the last time
point, which is the decision after the first one. p is driven at hist_vcm + vd/2 and n at
hist_vcm - vd/2.

- In: the vectors hist_first (0 or 1), hist_lo and hist_hi (V, the bracket), hist_steps,
  hist_vcm, hist_vsup, hist_vpre, hist_tmove, hist_tstep and hist_tstop, and the variables
  hist_p and hist_n (source names) and hist_out (node).
- Out: the vector hist_trip (V, the middle of the last bracket) and hist_ok, which is 1 only if
  both decisions were seen, and the variable hist_plot, the last run's plot.

**benches/step_input.ctl** makes a differential input that holds one value a decision. It is
sourced from a bench's .control block. Decision k is made at the clock edge
te_k = stp_tclk0 + k*stp_tper. Its value stp_lv[k] (V, differential) is applied stp_lead
before that edge, in the reset phase, with stp_edge ramps. The two PWL sources named by the
variables stp_p and stp_n sit at stp_vcm +- lv/2. Its inputs are the vectors stp_lv, stp_vcm,
stp_tper, stp_tclk0, stp_lead and stp_edge.

**benches/shutcal_fixture.inc** is the IP as a column sees it, without the logic, and is
included by every transistor bench. The including deck defines vstart and tramp (the supply
starts at vstart and reaches vdd at tramp; vstart = 0 is a power-up from a ramp, and
vstart = vdd is a DC start, where the latches start from the operating point at ck = 0), and
tper and tclk0 (the clock period and first rising edge). It drives inps, inns, cmps and cmns
(the signal and the calibration references, 1 kOhm to the pins), and ta0 .. ta6 and cala (the
trim code and cal, into the stdcell buffers) with its own sources. vdd feeds the IP alone, so
its energy is i(v_vdd). vddb feeds the bench's clock buffer, the trim and cal buffers and the
output flip-flop.

**benches/shutcal_logic.inc** puts the calibration logic in d_cosim. It drives ta0..ta6 and
cala of the fixture and raises ready. The including deck gives the model m_cal (d_cosim, with
its path under $ROOT) and drives rst_a, ovr_a, calovr_a and c0_a .. c6_a (the wrapper's
override). Vectors are listed MSB first, as d_cosim maps them. The decision is the flip-flop's
Q. The bridges and the d_cosim output delay (the model's delay=, 1 ns by default, set to 1 ps
in each deck) are 1 ps (design review R5), below the flip-flop's clk-to-Q, so the logic sees
the old Q at an edge.

**benches/decide_body.inc** holds the power-up, the calibration with the logic acting and
ndec test decisions. It is included by benches/function.sp and benches/lowvdd.sp. These define
tramp, tper, tclk0, trel, k0, ndec, vcm, vth (the calibration reference vcmp - vcmn) and the
eight levels d0 .. d7 about vth (decision j takes d(j mod 8)). They also include the fixture,
the logic and the model m_cal. The post script (benches/shutcal_meas.py function) judges the
decisions.

## 2. Benches

**benches/calibrate_session.sp** is the circuit of one calibration run. benches/calibrate.py
writes the run's deck from this file: the title, the corner's model header and cell netlist,
this circuit with $ROOT filled in, then the control block of the session. The session alters
these sources:

- v_vdd and v_vddb, the supply (DC for the trip-point runs, a ramp for power-up);
- v_inp and v_inn, the signal (normal-mode trip points at the pins);
- v_cmp and v_cmn, the calibration references, which in the power-up run carry the seeded
  input-referred noise on vcmp - vcmn, one value a period;
- v_rst, v_ovr, v_calovr and v_c0 .. v_c6, the reset and the wrapper's override.

The override sources are PWL and step from 0 to their level 10 ps into each transient,
because d_cosim starts every transient with its inputs at 0 and hears only the inputs that
change (notes/cosim-inputs-at-tran-start.md).

**benches/carry.sp** measures the trim steps at the 31/32, 63/64 and 95/96 carries. For each
pair, the lower code is found by bisection over +-150 mV (13 steps, 0.04 mV), then the upper
code within +-4 mV of it (8 steps, 0.03 mV). Both decisions are the second of their run. The
post script (benches/shutcal_meas.py carry) prints the three signed steps and the largest
magnitude, carry_step_max_mv.

**benches/delay.sp** measures the decision delay at 1 mV over the trip point, at codes 0, 64
and 127. For each code the trip point V_trip(code) is found first in the same run, to
0.04 mV. The inputs then step to V_trip - 1 mV, + 1 mV, - 1 mV, + 1 mV and - 1 mV (one decision
each, after one at - 1 mV). The post script (benches/shutcal_meas.py delay) takes clk 50 % to
q 50 % for each rising and falling decision. delay_ns is the worst, and a code whose q does not
follow its input prints a failing figure. The latches start from the operating point with
ck = 0 (stage 1 precharged, op and on low), and the first decision sets q.

**benches/energy.sp** measures the energy per decision at 250 MHz about V_trip(64) +- 1 mV.
V_trip(64) is found first in the same run. The input then alternates V_trip + 1 mV and - 1 mV
for 2 + 16 decisions. The post script (benches/shutcal_meas.py energy) integrates the IP's
supply current over the last 16 periods and divides by 16. v_vdd feeds the IP alone
(comparator, trim and switches, clock driver), not the flip-flop, the clock buffer or the trim
buffers. If q does not alternate, the figure fails.

**benches/function.sp** simulates the whole circuit from a supply ramp. Reset is released, and
the logic calibrates against vcmp - vcmn = +8 mV with the transistors deciding. After ready
the comparator judges 32 inputs at +-2, +-10, +-100 and +-800 mV about that +8 mV threshold,
each four times, with alternating signs. The post script (benches/shutcal_meas.py function)
counts wrong or unresolved decisions. q must sit within 10 % of the right rail before the next
edge, and the flip-flop must hold it after that edge.

**benches/lowvdd.sp** is run by the stretch row at typical process, 27 C and 0.95 V. It powers
up from a supply ramp, calibrates against vcmp - vcmn = 0 with the logic acting, then makes 16
decisions at +-10 mV with alternating signs. The post script (benches/shutcal_meas.py
function) counts wrong or unresolved decisions.

**benches/history.sp** measures the trip point after a decision of 1 minus the trip point
after a decision of 0, at code 64. Every bisection run (benches/history_bisect.ctl) makes a
first decision at plus or minus vpre, moves the input in the reset phase 1.9 ns before the
next edge and reads the second decision. The trip point after a 0 is bisected over +-60 mV
(13 steps, 0.015 mV), and the trip point after a 1 within +-2 mV of it (9 steps, 0.008 mV).
One more run of each history at the mean of the two trip points writes dip, din and ck for the
post script (benches/shutcal_meas.py history). It prints history_mv (signed), history_abs_mv,
and how far dip and din are short of vdd at the end of the reset phase.

**benches/noise.sp** estimates the input-referred noise of stage 1 from .noise. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the figure is an
estimate. A transient of the whole IP (fixture, code 64, inputs at vcm) gives the integration
time T, from ck 50 % to the mean of dip and din falling to 0.6 vdd, near latch firing. A second
copy of stage 1 with its switches is frozen mid-integration: ck high, dip and din held at
0.8 vdd, and the inputs at vcm through the bench's noiseless 1 kOhm. .noise gives the output
density of the differential drain current and the gain from a differential input. The post
script (benches/shutcal_meas.py noise) integrates the output noise through the window,
sigma_Q^2 = int S_out |T sinc(pi f T)|^2 df, and divides by the signal charge of 1 V,
|G(0)| T.

**benches/offset.sp** measures the raw offset before trim, V_trip(64), by bisection. The trim
is at code 64 with cal = 0 and the inputs through 1 kOhm. The trip point at the pins is
bisected (the second decision of each run) to 0.04 mV over +-150 mV. Code 64 sits half a step
above midscale, so the mean of offset_mv over samples is about +1/2 step, and its sigma is the
raw offset sigma.

**benches/trim.sp** measures the trim transfer T(code) = V_trip(code) - V_trip(64) over all
128 codes in two steps.

1. Bisection (to 0.0366 mV) at codes 64, 63, 0 and 127, code 64 first and the others on
   brackets placed from it on the same grid (notes/ci-time.md, the trim bench cut).
2. A fast method: one transient sweeps all 128 codes, one a period. Each code is read once,
   1 mV below Tlin(code), the bisected trip point interpolated piecewise linearly through
   codes 0, 64 and 127. The stage-1 gain G1 is read again 4 mV below at codes 32, 64, 96
   and 127 and interpolated in code between them. Codes 0 and 1 are read at -3 and +3 mV
   after a warm-up at the same level, the +3 mV reads in a second, three-decision run.

The post script (benches/shutcal_meas.py trim) reads dip - din when their mean falls to
0.6 vdd, near latch firing, and finds each code's trip point from its read and G1. It
cross-checks codes 0, 63 and 127 against the bisection. It prints range_pos_mv = T(127) and
range_neg_mv = -T(0), both signed so that a reversed array gives negative ranges (a trip
outside its bracket fails the bench), and step_max_mv, the largest of the 127 steps from the
sweep.

## 3. Sizer decks

**sizing/shutcal_tgsw_ron.sp** measures the Ron of the series and shunt transmission gates at
mid-rail. Each gate is measured alone in its own copy of the cell, with its two ends 0.5 mV
either side of vdd/2, and Ron is 1 mV divided by the current through it. X1 has cal = 0, so
the series gate from inp to xp conducts (ron_ohm). X2 has cal = 1, so the shunt gate from
vcmp to xp conducts (ron_shunt_ohm). The other pins sit at vdd/2, so no other path carries
current into the measured source.

**sizing/trim_range.sp** gives the trim bench's range figures without its two code sweeps.
Each trip point is read at the second decision of a run. Code 64 is bisected over +-10 mV in 8
steps (nominal devices trip half a step above zero), and codes 0 and 127 over 100 mV on their
side of it in 11 steps (0.05 mV). A trip point outside its bracket ends the run with an
error, so the sizer's evaluation fails rather than reading a clipped range.

**sizing/trim_steps.sp** measures the steps 0/1, 126/127 and 63/64, each the difference of two
bisected trip points (the second decision of each run). Code 64 is bisected as in
trim_range.sp, and codes 0 and 127 over 128 mV in 12 steps (0.03 mV). Codes 1, 126 and 63 are
then bisected over 5 mV beside their neighbour in 9 steps (0.01 mV). The end codes carry the
largest steps of a log-law array, because their capacitance ratio moves most, and 63/64 is
the largest carry. step_max_mv, the largest of the three, therefore stands in for the trim
bench's step_max_mv, while the trim bench sweeps all 127 steps. A trip point outside its
bracket (a step above 4 mV or below -1 mV) ends the run with an error.

## 4. Logic wrapper

**benches/shutcal_cal_cosim.sv** is a bench-only wrapper of rtl/shutcal_cal.sv for ngspice's
d_cosim (Verilator, built by `ngspice vlnggen`), and is never synthesised. It has one input
and one output vector, because vlnggen orders ports as Verilator declares them:
din = {code_ovr[6:0], cal_ovr, ovr, rst_n, dec, clk} (din[0] = clk) and
dout = {ready, cal, trim[6:0]} (dout[0] = trim[0]). ovr = 1 forces trim = code_ovr and
cal = cal_ovr, so that a bench can measure the trip point at any code in either mode within
the same session (design review R6). The calibration logic itself runs on underneath and is
unchanged.

## 5. Layout rule script

**layout/rule_check.py** measures two of the kit's rules on a GDS file with the klayout module:
`python3 layout/rule_check.py build/layout/shutcal_core.gds [--cell NAME] [--netlist FILE]`.
It prints lub_max_um, the largest distance from N+ Activ outside NWell to a substrate tie, and
wide_space_violations, the count of gaps beside wide lines that are narrower than the rule.
Both follow the derivations of the kit's KLayout deck (LU.b, M1.e/f, Mn.e/f, TM2.bR). With
--netlist (the sign-off's $SIGNOFF_NETLIST, extracted from this GDS), the cell must be that
netlist's subcircuit, with a label for each of its ports, so that the figures belong to the
circuit signed off. The script exits non-zero on a missing or unreadable file, a cell or port
mismatch, a file with no N+ area, or N+ with no substrate tie at all.
