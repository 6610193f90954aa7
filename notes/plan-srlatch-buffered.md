# Plan: buffer the latch stage's outputs before the SR latch

**Why.** The trip point depends on the previous decision (row history, at most 0.1 mV in
magnitude at code 64, at slow_cold, typ and fast_hot): 0.121 mV at fast_hot and 0.106 mV at
typ on the schematic (CI run of 2026-12-25). The precharge is complete at those corners
(notes/trip-history.md). The output latch is a NOR SR latch driven directly by the latch
stage's outputs op and on (S = op, R = on; op and on rest low and one of them rises in each
evaluation). Each NOR input sees a gate capacitance whose Miller part depends on the NOR's
output, which holds the previous decision, so op and on are loaded unequally in the next
regeneration, by an amount whose sign follows the previous decision.

**Diagnosis.** The history bench at fast_hot (`signoff sim signoff/shutcal.toml history
--corner fast_hot -D cell_dir=...`, schematic, nominal devices, code 64, 2026-12-25):

| output latch | history_mv |
|---|---|
| NOR SR latch on op/on, as now | +0.121 |
| the same latch behind ideal unity buffers (no load on op/on) | -0.004 |
| inverters on op/on, then a NAND SR latch (the change below) | +0.004 |

**Change.** cells/shutcal_srlatch.spice keeps its ports (op, on, q, qb, vdd, vss):
- one inverter on op and one on on (NMOS 0.3/0.13 um, PMOS 0.6/0.13 um), identical, as
  the only load of op and on besides the latch stage itself. Both inverters are reset with
  op and on in every reset phase (outputs high), so at every decision each presents the
  same load whatever the previous decision was;
- a NAND SR latch on the inverted signals (q = NAND(opb, qb), qb = NAND(onb, q)), devices
  0.8/0.13 um, so that q = 1 still means inp > inn and the decision is held through the
  reset phase while opb and onb are high.

**Expected.** One inverter delay more from op/on to q (about 20 to 40 ps at slow; delay_1mv
is 1.233 ns at slow against 1.5 ns), a few fJ more a decision for the two inverters (the
energy row is missed at 317 fJ and stays on the pending list), history under 0.02 mV at
fast_hot, and no change to the trim, offset or noise rows.

**Runs that decide it.** history at slow_cold, typ and fast_hot; delay_1mv at every corner;
energy at typ; function at every corner and low_supply at 0.95 V; calibrate at typ.

**Outcome.** The design review (doc/design_review.rst, cases Q1 to Q7) found no high-severity
case and asked for the delay on both edges of q, the op/on common-mode peak against the
inverters' switching point and a run list on mismatch samples. Built with smaller devices
than planned (inverters 0.15/0.3 um, NAND devices 0.5 um): notes/srlatch-history.md.
