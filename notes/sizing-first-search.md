# Sizing: the first region search, with the extraction allowance

**Method.** `make size` runs sizing/shutcal_size.py on sizing/search.toml. Each round copies
cells/ as its template, proposes a box of sizes, clamps the box and the template's own sizes to
what the kit's Magic generator draws (l at least 0.13 um, each finger at least 0.15 um, whole
fingers, steps of 10 nm; the run below used 5 nm, notes/sizer-grid.md) and searches inside it with a fixed seed: a Latin
hypercube of starting points, then batches drawn about the best point with a radius that grows
on success and shrinks otherwise. Every candidate carries 10 fF more on each of dip and din.
One evaluation runs six `signoff sim` jobs (sizing/benches.toml, -j 1 each, four at once):
delay at slow, energy at typ, raw offset at typ and 1.08 V over mismatch samples 1 to 4, trim
range at slow_cold (sizing/trim_range.sp, bisection at codes 0, 64 and 127), the largest step
at fast_hot (sizing/trim_steps.sp, steps 0/1, 63/64 and 126/127 by bisection) and noise at
fast_hot. The objective is the sum of the normalised shortfalls against the allowance targets
(delay 1.3 ns, energy 285 fJ, raw sigma 6.5 mV, range 26 mV each sign, step 1.2 mV, residual
estimate 1.1 mV weighted three times). The residual estimate is half the step, plus the 0.3 mV
mode-term budget, plus sigma_n / 1.875 (one vote of a five-vote majority). A run that gives no
figure, a NaN or a truncated output fails its evaluation and never scores.

**Cross-checks of the bisection decks.** On the netlist before the per-finger trim array,
trim_range.sp gave 27.05 and 27.32 mV at slow_cold against 27.03 and 27.36 mV from the trim
bench. On the per-finger array, trim_steps.sp gave a largest step of 0.978 mV at fast_hot (an
end step), and the trim bench's sweep of all 127 steps gave 0.970 mV, also at an end. Runs are
repeatable: evaluation 29 repeated the point of evaluation 24 with the same figures, and the
confirming run repeated every nominal figure of evaluation 35.

**The per-finger trim netlist moved the starting point.** With one instance a finger and no
allowance, trim_range.sp gives 21.47 and 21.74 mV at slow_cold, against 27.05 and 27.32 mV
with the ng x m blocks, and every bench runs about 2.3 times slower. An AC check of 16 unit
fingers (typ, 1 MHz) gives the same switched capacitance either way (3.27 fF) but 3.24 fF of
fixed capacitance as single instances against 2.56 fF as one ng=4, m=4 instance: the kit's
model adds about 0.04 fF a finger for each instance, 5.4 fF on each integration node. The
layout's extraction will show which is nearer the drawn array.

**Short precharge.** The cells as they stood before the search (0.4 um precharge), with the
allowance, failed the delay bench at slow: q did not follow 1 mV at codes 0 and 127 (trip
points 12.3 mV either side of code 64, range 11.1 mV at slow_cold, energy 331.6 fJ). A
precharge that does not finish leaves a trip point that depends on the previous decision. This
run is outside the log (one evaluation in build/size/smoke).

**The run** (sizing/size_first.log, sizing/confirm_first.log; schematic, with the allowance):

| round | box | evaluations | CPU |
|---|---|---|---|
| 1 | precharge 0.6 to 2.0 um, trim finger 0.15 to 0.30 um by 0.13 to 0.30 um, stage-1 tail 1.0 to 2.4 um, latch tail 0.8 to 2.0 um, latch reset devices 0.5 to 1.2 um, clock-driver stage b 0.75 to 1.5 and 1.5 to 3.0 um | 28 | 384 min |
| 2 | half the box about evaluation 24 | 8 of 12 | 109 min |
| confirm | evaluation 35 with 30 offset samples | 1 | 35 min |

An evaluation took 775 to 890 CPU-seconds (98 minutes of wall time for round 1 on four
workers). Round 2 was stopped by hand after evaluation 36 to free the cores for the whole CI
run; sizing/size_first.log is that log, with a last line saying so. The confirming run was made
afterwards from that log with `python3 sizing/shutcal_size.py --confirm build/size/size.log`
(sizing/confirm_first.log). The committed cells took the sizes of evaluation 19 of round 1 while
round 2 ran (range 28.2 mV at slow_cold, delay 1.29 ns at slow, step 0.99 mV at fast_hot,
energy 347.8 fJ, all with the allowance), rounded to 10 nm.

The best point is evaluation 35. Its sizes are given in the following table, with the cells of
the round's start for comparison.

| device | best (um) | round start (um) |
|---|---|---|
| precharge xm3/xm4 W | 1.01 | 0.4 |
| stage-1 tail xm0 W (L 0.3) | 1.79 | 1.4 |
| trim finger W x L | 0.16 x 0.18 | 0.15 x 0.18 |
| latch tail xm0 W | 0.84 | 2.0 |
| latch reset xm5/xm6 W (L 0.13) | 1.21 | 1.0 |
| clock driver stage b N / P W | 1.22 / 2.5 | 1.5 / 3.0 |

Its figures against the allowance targets follow.

| figure | best point | target | met |
|---|---|---|---|
| delay at slow | 1.401 ns | 1.3 ns | no |
| energy at typ | 323.7 fJ | 285 fJ | no |
| raw offset sigma, 30 samples | 6.36 mV (7.47 mV over samples 1 to 4) | 6.5 mV | yes |
| trim range at slow_cold | +24.68 / -25.22 mV | 26 mV | no |
| largest step at fast_hot | 0.870 mV | 1.2 mV | yes |
| noise at fast_hot | 0.269 mV | | |
| residual estimate | 0.878 mV | 1.1 mV | yes |

**What conflicts.**

- Energy against range. No evaluation came below 301.3 fJ (evaluation 25, range 20.3 mV); of
  the 15 evaluations with at least 26 mV each sign, the lowest energy was 347.8 fJ
  (evaluation 19), 22% over 285 fJ. A straight line through the 36 points gives about 5 fJ a
  millivolt of range. The stage-1 nodes are charged fully every cycle, so the trim
  capacitance that buys range is paid at C V^2 on both nodes every decision; sizes alone do
  not close the gap, the circuit must change.
- Delay against energy. Only six evaluations met 1.3 ns at slow; the cheapest of them took
  316.1 fJ and had 21.7 mV of range. Delay and range were met together only at 347.8 fJ and
  above.
- Raw offset against energy and delay. The latch stage's reset devices (xm5/xm6) set much of
  the raw sigma: the four-sample sigma was 12 to 17 mV below 0.85 um and 7.0 mV at 1.33 um,
  and larger devices load dip and din. Samples 1 to 4 read high (7.47 mV against 6.36 mV over
  30 samples at the best point), so the search's offset penalty is pessimistic.

**Not done.** The input pair and the latch's cross-coupled devices stayed fixed. The offset
penalty uses four samples. Round 2 ran 8 of its 12 evaluations. The drawn core puts more
than the 10 fF allowance on dip and din (signoff/pending, core_wiring), so the next round
should use the extracted core or an allowance of that size.

**Allowance after the core was drawn.** sizing/search.toml's allowance is now 23.2 fF a node,
the drawn core's extracted wiring on dip and din (notes/layout-dip-wiring-load.md); the
sizer simulates its candidates' schematics (`signoff sim --schematic`), whose top no longer
holds the 5 fF estimate. No round has been run with it; round 1 above used 10 fF plus the
top's 5 fF.
