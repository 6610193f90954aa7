# Plan: stop the input stage once the latch stage has decided

**Why.** Energy per decision is 317.3 fJ at typ on the schematic against at most 300
(energy bench, `signoff sim signoff/shutcal.toml energy --corner typ`, 2026-12-25), and the
drawn core adds about 17.6 fF a node of wiring over the schematic's 5 fF estimate. Split
at typ (notes/energy-attempts.md): clock driver 45 fJ, input stage 185, latch stage 67,
SR latch 12. The input stage's share is 2 C vdd^2 with C about 64 fF on each of dip and
din: both nodes fall from vdd to 0 V in every evaluation phase, although the latch stage
has decided when they are near 0.4 vdd. Energy bench waveform at typ, +-1 mV about the
trip point, schematic: one of op/on crosses 0.6 V 0.70 to 0.71 ns after the clk edge with
dip and din at 0.47 to 0.49 V; 100 ps later they are at 0.31 to 0.33 V; both reach 0 V
before the end of the evaluation phase. Sizing cannot close the row: energy and the trim
range bind each other at about 5 fJ a mV of range at slow_cold (notes/sizing-first-search.md).

**Circuit now (double tail, Schinkel type).** Stage 1 (cells/shutcal_input.spice): NMOS
pair xm1/xm2 8.4/0.28 um ng=6 from dip/din to the tail; clocked tail xm0 1.89/0.3 um
(gate ck); precharge PMOS xm3/xm4 0.88/0.13 um (gate ck). The trim array hangs on dip and
din. Stage 2 (cells/shutcal_latch.spice): PMOS tail xm0 1.42/0.13 ng=2 (gate ckb);
cross-coupled PMOS 1.4/0.18 and NMOS 0.7/0.18; input and reset NMOS xm5/xm6 1.04/0.13 with
gates on dip/din pulling op/on to ground. op and on rest low and drive a NOR SR latch.
Clock driver: ck and ckb from clk through three inverter stages (ckb after ck).

**Change.** A detector and a series switch in stage 1's tail:
- node nd, precharged to vdd while ck is low by a PMOS (gate ck), pulled low by two equal
  NMOS in parallel, gates op and on: nd falls as soon as either output rises. The
  detector loads op and on with one identical gate each (no NOR stack, so no asymmetry).
- an NMOS xm0s in series with the clocked tail xm0 (gate nd): on from the start of the
  evaluation until the latch stage has decided, then off, so dip and din stop falling.
- nothing else changes: the reset phase still precharges dip and din to vdd and the
  latch stage's reset devices xm5/xm6 still pull op and on low.

**Expected.** If the tail is cut 100 ps after the decision, dip and din stop near 0.3 V:
the input stage's swing falls from 1.2 to about 0.9 V, about 45 fJ less at typ, less a few
fJ for nd and the switch's gate: about 270 fJ on the schematic. The switch is sized so that
the tail current before the decision falls by under 5% (delay_1mv at slow is 1.233 ns
against 1.5). With no decision (overdrive near zero) nd stays high and the stage behaves
as now.

**Risks seen so far, each to be measured before the cells are changed.**
1. The winning side's reset device (xm5 or xm6) keeps its gate at about 0.3 V after the
   stop: a subthreshold path from the latch stage's tail to ground until the reset phase;
   worst at fast_hot.
2. dip and din start the next reset phase from levels that depend on the decision and the
   overdrive; an incomplete precharge then leaves a history term (row history, at most
   0.1 mV; now 0.121 mV at fast_hot, 0.106 mV at typ, on pending).
3. Charge injection of xm0s turning off, and its kick on the tail node, reaches xp/xn
   (kickback into the switch network) and dip/din after the decision.
4. nd floats high for up to 2 ns in the evaluation phase (leakage at fast_hot).
5. One more node and three devices in the core's 10 um width.

**Runs that decide it.** energy at typ; delay_1mv at every corner; function at every
corner; history at slow_cold, typ and fast_hot; trim and calibrate at every corner;
raw offset sigma at typ (30 samples); the noise estimate. Then the layout and the
extracted re-run of issue "Corners and mismatch closed".

**Outcome.** The design review (doc/design_review.rst, cases P1 to P7) found that the
plan costs more energy than it saves at the energy row's +-1 mV condition; a try of the
plan on the energy deck gave 298.8 fJ at typ on the schematic (notes/energy-attempts.md,
attempt 4), with no room for the drawn wiring. It is not built.
