# The output latch remembered the last decision

**Failure.** The history row (trip after a decision of 1 minus trip after a decision of 0,
code 64, at most 0.1 mV) read 0.121 mV at fast_hot and 0.106 mV at typ with the precharge
complete at both (CI run of 2026-12-25; notes/trip-history.md).

**Cause.** The NOR SR latch took op and on directly. A NOR input's gate capacitance has a
Miller part that depends on the NOR's output, which holds the last decision, so op and on
were loaded unequally in the next regeneration, with the sign of the last decision. The
history bench at fast_hot (`signoff sim signoff/shutcal.toml history --corner fast_hot`,
schematic, nominal devices, `-D cell_dir=` copies in build/lead/hist, 2026-12-25) showed it:

| output latch | history_mv |
|---|---|
| NOR SR latch on op/on | +0.121 |
| the same latch behind ideal unity buffers | -0.004 |
| inverters 0.3/0.6 um on op/on, NAND SR latch 0.8 um | +0.004 |
| inverters 0.15/0.3 um, NAND SR latch 0.5 um (built) | +0.004 |

**Fix.** cells/shutcal_srlatch.spice: an inverter on each of op and on, then a NAND SR latch
on the inverted signals (q = 1 still means inp > inn). The inverters are the only load on op
and on, and they are reset with op and on in every reset phase, so the load at each decision
does not depend on the last one. The plan (notes/plan-srlatch-buffered.md) was reviewed
before it was built (doc/design_review.rst, cases Q1 to Q7).

**Figures with the built sizes.** Schematic, `signoff sim` with the cells in a copy
(build/lead/srm) and then in cells/ (build/lead/srfinal), 2026-12-25: history 0.004 mV at
typ and fast_hot, 0.020 mV at slow; delay_1mv at slow 1.231 ns (1.233 with the NOR latch,
both edges of q measured); energy at typ 314.3 fJ (317.3). At fast_hot with +-1 mV about the
trip point, the lower of op and on peaks at 0.416 V before they separate, against the new
chain's switching point of about 0.69 V, and the losing inverter's output stays above
1.24 V (energy deck with op, on, opb and onb saved, build/lead/srm).
