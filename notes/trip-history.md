# The trip point remembers the previous decision

**Failure.** A SAR conversion and the calibration votes make one decision after another,
while the bisection benches judge a decision after one at the same input. Design review C5
measured the trip after a decision of 1 minus the trip after a decision of 0 at code 64
(nominal devices) as -0.26 mV at slow_cold, +0.07 mV at typ and +0.10 mV at fast_hot.

**Bench.** benches/history.sp, post `python3 benches/shutcal_meas.py history`. Every
bisection run (benches/history_bisect.ctl) makes a first decision at ±50 mV, moves the input
in the reset phase 1.9 ns before the next edge and reads the second decision. pytest runs the
script on an ideal comparator with a known history (tests/cases/history_known.sp). The trip after a 0 is bisected over ±60
mV (13 steps), the trip after a 1 within ±2 mV of it (9 steps), so history_mv is good to
about 0.01 mV. Two more runs at the mean trip point write dip, din and ck; the post script
reads dip and din where ck rises through 0.1 vdd, before the precharge devices' gates kick
them up. The row of the project's own, history, holds history_abs_mv to at most 0.1 mV at
slow_cold, typ and fast_hot; history_mv is printed beside it with its sign.

**Validation.** With the ng × m trim array of the review (a copy in the run folder,
`-D cell_dir=`), slow_cold gave -0.262 mV, the review's figure. The first decision's size
does not matter: at fast_hot, ±10, ±50 and ±200 mV all gave +0.090 mV.

**Figures.** Schematic, nominal devices, code 64, per-finger trim array
(notes/trim-per-finger.md), `signoff sim signoff/shutcal.toml history --corner X -j 1`; the
1.0 µm precharge PMOS (xm3, xm4) in a copy of cells/ in the run folder:

| corner | precharge 0.4 µm | precharge 1.0 µm (copy) |
|---|---|---|
| slow_cold | -0.574 mV | +0.051 mV |
| typ | +0.035 mV | +0.082 mV |
| fast_hot | +0.090 mV | +0.090 mV |

**Cause.** At slow_cold the 0.4 µm precharge does not finish in the 2 ns reset phase. With
ck at 0.1 vdd at the end of the reset phase, dip and din are 11.5 and 12.5 mV short of vdd
after a 0 (dip - din +1.04 mV) and 12.8 and 11.3 mV short after a 1 (dip - din -1.52 mV).
After a 1, dip starts the next integration lower, as a larger input would leave it, so a 1
comes more easily and the trip falls by 0.57 mV. With 1.0 µm both nodes reach vdd after either decision (dip - din -0.07 mV both
times; the ck kick has already lifted them 2.4 mV above vdd at that point) and the term is
+0.05 mV. At fast_hot the precharge is complete with either width and the term is +0.09 mV
with both; it does not come from the input network (the first decision's size does not
move it) and has the size of the SR latch's state dependence noted in
notes/core-trip-bench-state.md (0.06 mV at typ), which is not yet confirmed as its cause.

**Fix.** A precharge that finishes at slow_cold removes the large term; the width is set by
the sizing. The row is missed at slow_cold with the 0.4 µm precharge. The +0.08 to +0.09 mV
left at typ and fast_hot with the 1.0 µm precharge sits within 0.02 mV of the limit.
Runs: build/meas/hist_sc, hist_typ, hist_fast_hot, the same with _pre1u, hist_sc_origtrim
and hist_fh_vpre.

**On the extracted core.** With the benches on the drawn core's extraction (23.2 fF of
wiring a node), the whole CI run of commit 187c027 (2026-12-26) gave 0.113 mV at slow_cold
with the 0.88 um precharge: dip and din ended the reset phase 1.1 to 1.4 mV short of vdd,
and dip - din was +0.21 mV after a 0 and -0.23 mV after a 1, the cause of C5 again. With
1.2 um (cells/shutcal_input.spice and the layout's size table, core drc and lvs clean,
width unchanged) the history bench gave 0.020 mV at slow_cold and 0.004 mV at typ and
fast_hot, delay_1mv 1.481 ns at slow (1.475 ns with 0.88 um) and energy 361.2 fJ at typ
(358.7 fJ), extracted core (`signoff sim` in a copy of the tree, 2026-12-26).

**The decision two back (design review Q7, 2026-12-26).** benches/history2.sp bisects the trip
point at code 64 after each pair of earlier decisions (0 0, 1 0, 0 1, 1 1; 50 mV overdrive, 40 ps
step cap, 0.004 mV resolution). `signoff sim signoff/shutcal.toml history2 --corner
slow_cold,typ,fast_hot --out build/lead/hist2` on the extracted core (working tree of commit
766b3c3 with the deck) gave a move of at most 0.0039 mV at each corner, one bisection step:
the decision two back does not bear on the trip point. The single-decision term on four
mismatch samples at slow_cold was 0.020 to 0.027 mV, and 0.004 mV at fast_hot and 1.08 V
(build/lead/hist_mm2 and hist_fh108b).
