# Sizing: the first region search, with the extraction allowance

**Method.** `make size` runs sizing/shutcal_size.py on sizing/search.toml. Each round copies
cells/ as its template, proposes a box of sizes, clamps it to what the kit's Magic generator
draws (l at least 0.13 um, each finger at least 0.15 um, whole fingers, the 5 nm grid of the
kit's DRC) and searches inside it with a fixed seed: a Latin hypercube of starting points, then
batches drawn about the best point with a radius that grows on success and shrinks otherwise.
Every candidate carries 10 fF more on each of dip and din. One evaluation runs six `signoff
sim` jobs (sizing/benches.toml, -j 1 each, four at once): delay at slow, energy at typ, raw
offset at typ and 1.08 V over mismatch samples 1 to 4, trim range at slow_cold
(sizing/trim_range.sp, bisection at codes 0, 64 and 127), the largest step at fast_hot
(sizing/trim_steps.sp, steps 0/1, 63/64 and 126/127 by bisection) and noise at fast_hot. The
objective is the sum of the normalised shortfalls against the allowance targets (delay 1.3 ns,
energy 285 fJ, raw sigma 6.5 mV, range 26 mV each sign, step 1.2 mV, residual estimate 1.1 mV
weighted three times). The residual estimate is half the step, plus the 0.3 mV mode-term budget,
plus sigma_n / 1.875 (one vote of a five-vote majority). A run that gives no figure, a NaN or a
truncated output fails its evaluation and never scores.

**Cross-checks of the bisection decks.** On the netlist before the per-finger trim array,
trim_range.sp gave 27.05 and 27.32 mV at slow_cold against 27.03 and 27.36 mV from the trim
bench; on the per-finger array, trim_steps.sp gave a largest step of 0.978 mV at fast_hot
(an end step) and the trim bench's sweep of all 127 steps 0.970 mV, also at an end.

**The per-finger trim netlist moved the starting point.** With one instance a finger and no
allowance, trim_range.sp gives 21.47 and 21.74 mV at slow_cold, against 27.05 and 27.32 mV
with the ng x m blocks, and every bench runs about 2.3 times slower. An AC check of 16 unit
fingers (typ, 1 MHz) gives the same switched capacitance either way (3.27 fF) but 3.24 fF of
fixed capacitance as single instances against 2.56 fF as one ng=4, m=4 instance: the kit's
model adds about 0.04 fF a finger for each instance, 5.4 fF on each integration node. The
layout's extraction will show which is nearer the drawn array.

**Round 1** (28 evaluations, box: precharge 0.6 to 2.0 um, trim finger 0.15 to 0.30 by 0.13
to 0.30 um, stage-1 tail 1.0 to 2.4 um, latch tail 0.8 to 2.0 um, latch reset devices 0.5 to
1.2 um, clock-driver stage b 0.75 to 1.5 and 1.5 to 3.0 um) took 384 CPU-minutes, 775 to 890
CPU-seconds an evaluation, 98 minutes on four workers. The starting point (the cells of the
round with the precharge raised to the box's 0.6 um) failed the delay bench at slow as the
cells stood (0.4 um precharge): q did not follow 1 mV at codes 0 and 127, because the short
precharge leaves a trip point that depends on the previous decision.

**Round 2** shrinks the box to half about the best point of round 1 (12 evaluations).

**What conflicts** (schematic, with the allowance; figures of build/size/size.log, summarised
by `python3 sizing/shutcal_size.py --summary build/size/size.log`):

- Energy against range. No evaluation came below 301 fJ (range 20.3 mV there); of the
  evaluations with at least 26 mV of range each sign, the lowest energy was 347.8 fJ, 22%
  over 285 fJ. Range costs about 4.6 fJ a millivolt over the points evaluated. The stage-1
  nodes are charged fully every cycle, so the trim capacitance that buys range is paid at
  CV^2 twice a decision; sizes alone do not close this, the circuit must change.
- Raw offset against energy. The latch stage's reset devices (xm5/xm6) set much of the raw
  sigma: below 0.9 um the four-sample sigma rose to 12 to 17 mV. Larger ones load dip and
  din and slow the decision.
- The raw offset target of 6.5 mV was not met by the four-sample estimate at any point (7.0
  mV at best). Samples 1 to 4 read high: at the cells of the CI run they give a larger sigma
  than the row's 30 samples, so this penalty is pessimistic; the confirming run at the best
  point uses 30 samples.

**Not done.** The pair (W, L) and the latch's cross-coupled devices stayed fixed; a round on
them belongs with the circuit change for energy. The offset penalty uses four samples.

**Stop.** Round 2 was stopped by hand after evaluation 36, before its confirming run, to
free the cores for the whole CI run; sizing/size.log is that log, with a last line saying
so. The committed sizes are those of round 1, evaluation 19 (range 28.2 mV at slow_cold,
delay 1.29 ns at slow, step 0.99 mV at fast_hot, energy 347.8 fJ, all with the allowance),
rounded to the 10 nm drawing grid (notes/sizer-grid.md).
