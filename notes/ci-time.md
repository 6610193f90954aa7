# CI time: one bisection step and the whole run

**One bisection step.** One step of `benches/trip_bisect.ctl` is one transient of 7.3 ns
(a reset phase, the decision, and the read of q), at 10 ps steps, of the whole
circuit with the logic in d_cosim. Timed on the calibrate session deck of the fast corner,
sample 1, cut to its first bisection, with 1 and with 13 steps, one ngspice thread, one
other ngspice running on the 8 cores (2026-12-25): 2.94 s and 28.61 s wall, so one step
takes (28.61 - 2.94) / 12 = 2.1 s, and loading the deck about 0.8 s.

**One calibrate sample.** 34 bisection steps (12 for V_trip(64), 7 for V_trip(65), 7 for
V_trip(64) in calibration mode, 8 for the residual) and one 230 ns power-up transient, plus
the noise deck. Ten samples of one corner, eight ngspice at once under signoff, took
406 s (fast_hot) and 415 s (fast) with two corners running together, and 8.5 to 8.7 min
(slow, slow_cold) with 16 to 18 ngspice on the 8 cores.

**Other benches, one corner each, on a lightly loaded machine (2026-12-25).** trim 269 s at
typ (two sweeps of 128 codes and four bisections); offset at typ, 30 samples, 83 s;
lowvdd at typ 66 s; noise 3 to 6 s.

**Whole CI run.** `.ci/run` on a clean clone of main with an empty HOME, 2026-12-25 from
13:11 UTC, alone on the 8 cores: 1765 s (29 min), of which the spec rows took 1664 s and
the planted fault 89 s; installs, the d_cosim build and pytest took the rest. Its last
line was SIGNOFF OPEN. An earlier whole run the same day, before the tgsw_ron row was added
(notes/tgsw-ron-goal.md), took 1487 s; what made the later one 278 s longer was not
looked into. A third run from 13:46 UTC, after a measurement-reader refactor and comment
changes, took 1916 s, gave the same figures and ended SIGNOFF OPEN: whole-run times vary
by about 15% from run to run here.

Design review R11 asked for the time to be kept down: trim uses two one-transient sweeps
with four bisection cross-checks, and calibrate reads one decision a bisection step.

**Whole CI run with the per-finger trim array (2026-12-25).** `.ci/run` on a clean clone of
main (commit b1d26a9) with an empty HOME, from 19:43 UTC, sharing the 8 cores with nothing
else of this project's: the spec rows of signoff/shutcal.toml took 4313 s, against 1664 s
in the first whole run; core.toml (drc, lvs, pex, rules, layout fault) took under 20 s,
and the planted fault of shutcal.toml 241 s. The whole `.ci/run` took 4576 s (76 min, to
20:59:53 UTC), exit 0, last line SIGNOFF OPEN.
This is over the 30-minute aim and the 45-minute ceiling. What dominates:
- every transient is 2.3 to 2.5 times slower with the trim array netlisted one instance
  a finger (256 PSP instances, notes/trim-per-finger.md);
- the calibrate bench, 50 samples of about 6 to 9 CPU-minutes each, is about half of the run;
- the rows added with this work: drift (10 samples at slow_cold, about 5 CPU-minutes each),
  carry (10 samples at fast_hot, about 4 each), history, end_pos and end_neg.
The drift row was cut to slow_cold alone to save about 50 CPU-minutes. What would bring the
run back under 45 minutes is open: fewer bisection steps where the row's resolution allows,
or a trim netlist whose per-instance fixed capacitance the extraction confirms so that the
array can be grouped again without sharing mismatch draws.

**After the calibrate cuts, with the extracted core (2026-12-26).** The calibrate bench now
measures the trip points at codes 64 and 65 only at slow (the model agreement row's corner)
and the moves of the recalibration rule inside its slow_cold samples, in place of the
separate drift bench (notes/calibrate-bench.md); one transient more a sample reads back the
overridden code. `.ci/run` on a clean clone of commit 187c027 with an empty HOME, from 00:11:43
to 01:16:07 UTC (3864 s, 64 min), alone on the 8 cores: the spec rows of signoff/shutcal.toml
took 3555 s against 4313 s before, and the planted fault 285 s (it remakes the layout). That
run ended SIGNOFF FAIL on the history row at slow_cold (notes/trip-history.md). Still over the
45-minute ceiling; the calibrate bench's 50 power-up transients and the carry bench's
bisections are what is left to cut.
The run of commit 70ca01c (precharge 1.2 um), from 01:36:07 to 02:36:42 UTC (3635 s, 61 min):
spec rows 3353 s, planted fault 257 s; SIGNOFF FAIL on range_end_neg's unit check only
(README, Results).

**The transient's step cap (2026-12-26).** Every bisection step, the calibrate power-up and
the function benches ran `tran` with a 10 ps step, which ngspice also takes as the largest
time step. Most of each run is the quiet part of the cycle, where the truncation-error
control would take longer steps. On one core, the same decks with the cap raised:

| deck | 10 ps | 20 ps | 40 ps | result |
|---|---|---|---|---|
| delay_curve's bisection at code 64, typ, 16 steps | 91.0 s | 60.8 s | 49.9 s | trip -0.0389 mV in all three (0.005 mV resolution) |
| history at slow_cold, nominal (13 + 9 steps and two runs) | not timed | 81.8 s | 70.4 s | trips after 0 and after 1 -0.0220 and -0.0415 mV in all three |
| calibrate power-up, typ sample 1, 245 ns | 176.8 s | 134.6 s | 119.4 s | code 50 in all three |

(CPU times; the first and third rows on the stale core of notes/stale-layout-runs.md, which
does not bear on a comparison of steps.) The bisection transients (trip_bisect.ctl and
history_bisect.ctl, through bis_tstep and hist_tstep), the calibrate power-up and the
function and low-supply transients now run with a 40 ps cap. The transients whose waveforms
are measured at a time point or integrated keep 10 ps: the delay and energy measurements, the
trim sweeps, the model bench and noise.

**A run stopped (2026-12-26).** `.ci/run` on a clean clone of commit b1efc06 (model, logic
bench, flow, calibrate's replay at slow, 10 ps cap) with an empty HOME, from 05:40:37 UTC,
shared the 8 cores with one to three runs of this checkout. It was stopped after 43 minutes,
with core.toml passed and signoff/shutcal.toml through delay, energy, offset, trim and 26 of
the 50 calibrate samples (ten slow samples, about 14 minutes each with the replay's trip
points, and ten typ samples, about 260 s each). At that pace the whole run would have taken
well over 60 minutes. The run of the next commit with the 40 ps cap replaced it.

**Whole run with the model, the logic, the flow and the 40 ps cap (2026-12-26).** `.ci/run` on a
clean clone of commit 498250b with an empty HOME, from 06:24:04 to 07:19:44 UTC (3340 s, 56
min), alone on the 8 cores: core.toml under 10 s, the spec rows of signoff/shutcal.toml 3045 s,
its three planted faults 262 s, installs, the d_cosim build and pytest the rest. Exit 0, last
line SIGNOFF OPEN (energy, on signoff/pending). The cores were busy for the whole of the spec
rows: the runs' own wall times add up to 24015 s against 8 x 3045 s. Their shares:

| bench | share of the spec rows | samples and corners |
|---|---|---|
| calibrate | 58.6% | 50 samples; slow about 590 s each (the replay's 24 bisections), slow_cold about 285 s (the drift moves), typ about 185 s |
| trim | 16.6% | 5 corners, two 128-code sweeps at a 10 ps cap and four bisections each |
| carry | 7.0% | 10 samples at fast_hot |
| offset | 4.7% | 30 samples at typ |
| function | 3.9% | 5 corners |
| delay | 3.7% | 5 corners |
| the rest | 5.5% | model, history, end benches, lowvdd, energy, flow, noise, logic, tgsw_ron |

The run is over the 45-minute ceiling and the 30-minute aim, and stays on signoff/pending
(ci_time). What is left to cut is in the calibrate power-up (245 ns a sample, of which the 35
ns before the release of reset carry no decision) and the trim sweeps, whose cap was not
raised because their figure is read from the waveform between decisions.

**Tolerance of the bisection decks and the trim sweep's cap (2026-12-26, second session).** Per
step, a bisection transient near its trip point took 5 to 7 s at slow (one decision resolving
slowly, and about 0.9 s of it the operating point with gmin stepping), and each calibrate
sample at slow takes about 100 such steps for the replay. The decks that only read the sign of
a decision (calibrate's session, carry, offset) were run with reltol 1e-3 against their
1e-4, and the trim sweep with a 40 ps cap against 10 ps. Same netlists (`make layout` at
commit 51c32ee), `signoff sim ... --out build/lead/...` here and in a copy of the tree with the
one change, 5 to 8 ngspice on the 8 cores; CPU times from `time`:

| bench, corner, samples | 1e-4 (or 10 ps) | 1e-3 (or 40 ps) | figures |
|---|---|---|---|
| calibrate, slow, 1 and 2 | 1726 s | 1022 s | codes 71 and 64 in both; residuals 0.1758/0.1758 and 0.0195/0.0586 mV; each trip point within one bisection step (0.03 mV at code 64, 0.047 mV for the mode term); weights within 0.04 mV; model_diff 0.008/0.032 and 0.024/0.015 mV |
| calibrate, slow_cold, 1 and 2 | 787 s | 411 s | codes 75 and 64 in both, residuals equal (0.2930, 0.0977 mV); the drift moves equal but one, 0.5156 against 0.5469 mV (one step of 0.031 mV) |
| calibrate, typ, 1 and 2 | CI run of 498250b | 253 s | codes 71 and 64 and residuals 0.4102 and 0.0977 mV, as in that CI run |
| carry, fast_hot, 1 to 3 | 578 s | 436 s | every trip point equal or within one step (0.037 mV); carry_step_max 0.6094 against 0.6406 mV |
| offset, typ 1.08 V, 1 to 3 | 140 s | 96 s | -4.779 against -4.742 mV, the others equal |
| trim, typ | 1161 s | 717 s | steps within 0.01 mV (largest 0.6756 against 0.6810 mV); ranges equal (bisection) |
| trim, fast_hot | 964 s | 613 s | largest step 0.9050 against 0.9056 mV, end step at 0 0.8935 against 0.8734 mV; sweep against bisection at the ends 0.19 against 0.24 mV |

With these differences within the bisections' own step, calibrate_session.sp, carry.sp and
offset.sp now run at reltol 1e-3, and the trim sweep at a 40 ps cap. The decks that read a
waveform's value or timing keep reltol 1e-4 and 10 ps: delay, energy, noise, history, the model
bench and the trim's bisections.

**Whole run after that change (2026-12-26).** `.ci/run` on a clean clone of commit 8ff71ad with an
empty HOME, from 10:19:20 to 11:10:17 UTC (3057 s, 51 min), alone on the 8 cores but for one
helper's Magic runs: core.toml PASS, spec rows of signoff/shutcal.toml 2735 s, SIGNOFF OPEN
(energy, on signoff/pending). Exit 0. The runs' own wall times added to 21435 s (calibrate
11921, trim 3175, carry 1411, function 1391, delay 1036, offset 949, model 583, the rest under
300 each). The gains were smaller than the one-core comparisons above promised: this machine
runs each deck slower than the one of the 498250b run (a slow calibrate sample at reltol 1e-4
took about 860 s here, with 5 to 8 runs on the cores, against 590 s there), so the run was still over 45 minutes.

**Second round of cuts (2026-12-26).** Each on the same netlists, compared with the runs above
(`signoff sim ... --out build/lead/...`):
- `noopiter` on every deck that runs many transients (calibrate session, carry, offset, trim,
  history, history2, delay_curve): every transient's operating point failed the direct Newton
  try and needed gmin stepping; skipping the try took 10 operating points from 10.0 s to 5.4 s.
  The same 26 trip points of a slow session (73.0 s against 79.7 s CPU), the same history at
  slow_cold (-0.0220 and -0.0415 mV) and the same carry trips at fast_hot.
- calibrate's replay at slow measures one half of the trim transfer, the one that the model's
  search takes: the model keeps bit 6 when the calibration-mode trip at 64 lies below the median
  of bit 6's five vote noises, and the session measures the weights above 64 or the step at
  63/64 and the weights below it accordingly, both when the trip lies within 0.05 mV of that
  median. 28 or 39 bisection steps instead of 67.
- reset released after edge 3 instead of edge 8 (the supply is up at 10 ns): 20 ns less of each
  245 ns power-up transient.
- the moves of the recalibration rule bisected within 2 mV of the trip before the move with 7
  steps, instead of +-8 mV with 9 (the same 0.031 mV step).
- the function and low-supply decks (decide_body.inc) at reltol 1e-3: function at typ gave code
  77, 50 cycles and 0 wrong decisions in 137 s CPU, against 278 s in the CI run.
- the trim sweep at reltol 1e-3 (its bisections stay at 1e-4). At typ the steps came within 0.01
  mV of 1e-4 with the same cap, the largest 0.6797 against 0.6810 mV; at fast_hot the largest
  0.9014 against 0.9056 mV (0.9050 at a 10 ps cap) and the end step at code 0 0.8596 against
  0.8734 (0.8935 at 10 ps). 453 and 441 s CPU against 717 and 613.

Tried and not taken: the trim bisections at reltol 1e-3 moved the trip points at codes 0 and
127 inwards by 0.146 mV (four bisection steps) at typ; at reltol 1e-5 they lay 0.037 mV inside
those of 1e-4 and 0.11 mV outside those of 1e-3. The range rows are read at those codes, so the
trim bisections stay at 1e-4, and so do calibrate's end_pos and end_neg sessions, which settle
near codes 0 and 127 (end_pos at slow_cold: code 121, 0.2539 mV, as in the 498250b run at
1e-4; the 8ff71ad run at 1e-3 had printed 0.293 mV).

With these, two slow samples (seeds 1 and 2) gave the codes, residuals and model replay of the
reltol 1e-3 runs above (codes 71 and 64, residuals 0.1758 and 0.0586 mV, model_diff 0.0322 and
0.0146 mV) in 567 s CPU against 1022 s; two slow_cold samples the same codes and residuals and
drift moves within one step (0.5273 against 0.5469 mV) in 364 s against 411 s.

**The replay needs reltol 1e-4 (2026-12-26).** The CI run of commit 0a54433 (the redrawn
array, everything above), from 11:54:41 to 12:32:17 UTC (2256 s, 38 min), alone on the 8 cores,
exit 2: SIGNOFF FAIL on model_agreement_each, 0.65 and 0.62 mV at slow samples 4 and 10, where
the model's code was one below the transistors' (80 against 81, 74 against 75). In both, a vote
of bit 0 lay within 0.023 and 0.013 mV of the model's trip estimate, and at reltol 1e-3 the
bisected trips and the power-up's decisions differ by about that much. The same two session
decks run again by hand (build copies of the CI run's sample folders, /work/exp/hand): with two
more bisection steps everywhere at 1e-3, sample 10 agreed and sample 4 still did not (its vote
0.014 mV off); at reltol 1e-4 with the committed steps both agreed, codes 81 and 75, model_diff
0.0010 and 0.0019 mV. The slow samples, which carry the replay, now run at reltol 1e-4, as do the
end sessions; the other corners stay at 1e-3. A run stopped: the CI run of commit 6fc3ad6 was
stopped after 16 minutes to free the cores for the redrawn core's run.
The run of commit e9b22b4 (from 12:42:43 UTC) was stopped at 31 minutes, with the slow samples
done: slow sample 1 differed from the model's replay by one code on a vote 0.001 mV from the
trip (notes/model-replay.md). A signoff sim of this checkout (two ngspice, calibrate at slow,
in /work/exp/v4) that had been meant to stop ran on beside the last 6 minutes of the 0a54433
run and the whole of the e9b22b4 run; their times are those of 8 cores shared with 2 more
ngspice.

**Whole run of commit 3de4d62 (2026-12-26).** `.ci/run` on a clean clone with an empty HOME, from
13:13:20 to 13:58:11 UTC (2691 s, 44 min 51 s), alone on the 8 cores: core.toml SIGNOFF PASS;
spec rows of signoff/shutcal.toml 2315 s, SIGNOFF OPEN (energy and model_agreement_each, both on
signoff/pending); its three planted faults caught; exit 0. Inside the 45-minute ceiling by 9 s,
with no margin for the run-to-run spread of about 15% seen before, and over the aim of 30
minutes. The slow samples at reltol 1e-4 took about 550 s each against 230 s at 1e-3 in the
0a54433 run; every other figure of that run came out the same.

**Third round: the simulator's cost per decision (2026-12-26, third session).** The whole CI
of the third landing took 345 CPU-minutes, against 200 that a 2-core CI machine can give
in its 120 minutes. Each cut below was run on the same netlists as its reference (`make
cosim layout` at commit a149d76, extracted core), one bench at one corner with `signoff
sim ... --samples 2 -j 1` under `/usr/bin/time`, 5 to 12 ngspice runs sharing the 8 cores.
The CPU seconds are user time of the whole signoff sim, both samples.

1. *One transient a bisection* (benches/trip_run.ctl). A bisection step used to be a
   transient of its own (an operating point, a warm-up decision and the decision read). The
   new script runs the whole bisection in one transient, pausing in the reset phase after
   each decision to move the input (notes/bench-methods.md). Same seeds, same netlists:

   | bench, corner | before | after | figures |
   |---|---|---|---|
   | offset, typ 1.08 V | 75.9 s | 37.3 s | offsets 6.7932 and 13.019 mV in both |
   | carry, fast_hot | 338.6 s | 174.0 s | each trip within 0.037 mV (one step); carry_step_max 0.5469 mV in both |
   | calibrate, typ | 311.3 s | 253.9 s | codes 47 and 55, residuals 0.4492 and 0.1367 mV in both |
   | calibrate, slow_cold | 474.9 s | 340.8 s | codes 39 and 51 in both; residual 0.2148 in both and 0.2930 against 0.3320 mV (one step of 0.039 mV); the moves within one step (0.031 mV) |
   | trim, typ | 565.9 s | 414.7 s | every step equal to 0.0001 mV; ranges +44.898/-45.483 against +44.861/-45.520 mV (one step of 0.037 mV) |

2. *trtol in the decks with XSPICE devices.* ngspice cuts trtol from 7 to 1 wherever a
   circuit holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), which the
   calibrate sessions, the end sessions and the function decks do (d_cosim and its bridges).
   `.option xtrtol=7` restores the truncation-error control of the purely analog decks. The
   power-up transient of calibrate typ sample 1 alone (225 ns, 40 ps cap), with dip - din
   read at 0.6 vdd on every decision and referred to the input by G1 = 4.32 (model bench,
   typ), against the most accurate setting (trtol 1, reltol 1e-4, 148.8 s):

   | setting | CPU | vote decisions against the reference | code |
   |---|---|---|---|
   | trtol 1, reltol 1e-3 (the third landing, plain corners) | 83.5 s | within 0.015 mV, most within 0.008 | 47 |
   | xtrtol 7, reltol 1e-3 | 57.8 to 59.6 s | 0.016 to 0.041 mV | 46 |
   | xtrtol 7, reltol 3e-4 | 71.8 s | within 0.009 mV | 47 |
   | xtrtol 7, reltol 1e-4 | 95.0 s | within 0.003 mV (0.013 once) | 47 |
   | xtrtol 7, reltol 1e-3, 100 ps cap | 45.0 s | 0.03 to 0.08 mV | 46 |
   | trtol 1, reltol 3e-3 | 71.6 s | not read | 46 |
   | trtol 1, KLU | 93.4 s | not read | 47 |

   The decks at the slow corner (the model's replay) and the end sessions keep reltol 1e-4,
   now with xtrtol 7: their votes stay within 0.003 mV of the reference, where the replay
   needs 0.01 mV (notes/model-replay.md), at 64% of the old setting's time. The plain corners
   take xtrtol 7 at reltol 1e-3: their votes move by 0.02 to 0.04 mV, a tenth to a fifth of
   the decision noise that calibrate injects (0.20 to 0.27 mV rms), and their residual is
   read afterwards by bisection at the code found. Typ sample 1 then ends on code 46 in place
   of 47: a vote of its last bit lay within that distance of its trip, and the residual at
   code 46 is -0.2148 mV against +0.4492 mV at 47, both read by bisection. Calibrate with
   both cuts, two samples a corner (same seeds):

   | corner | before (CPU, two samples) | after | codes and residuals |
   |---|---|---|---|
   | typ | 311.3 s | 193.8 s | 46 (-0.2148 mV) and 55 (0.1758 mV, one step from 0.1367) |
   | slow_cold | 474.9 s | 253.2 s | 39 and 51 as before, residuals 0.2148 and 0.3320 mV |
   | slow | 1374.9 s | 551.4 s | codes 42 and 53, residuals 0.1367 and 0.5273 mV as before; the model's replay 41 and 53 as before (model_diff 0.5716 against 0.5859 mV, the known case of sample 1) |
   | fast | not run | 200.9 s | |
   | fast_hot | not run | 191.5 s | |

3. *The model bench* read dip - din from transients at a 10 ps cap and reltol 1e-4. At typ:
   142.0 s; with a 40 ps cap 95.9 s, the weights within 0.03 mV (w6 45.525 against 45.494),
   the largest step 0.7274 against 0.7290 mV; with reltol 1e-3 as well 50.3 s, the weights
   within 0.3 % (w6 45.400), the largest step 0.7271 mV, the raw sigma 5.028 against
   5.030 mV, the yield 100.00 % in all three. The planted trim-MSB fault runs this bench at
   every corner again, so each second counts twice. Taken: 40 ps and reltol 1e-3.
4. *The noise deck* (run by noise, by model, and by every calibrate sample) found its
   integration window from one cycle at a 5 ps cap: 13.6 s a deck at typ. At a 40 ps cap,
   5.9 s, and at the five corners noise_mv within 0.0001 mV and the window within 1.1 ps of
   the 5 ps cap.
5. *Calibrate's read-back and stop.* The code under the override is now read from the trim
   lines at the end of the residual's bisection, not from a transient of its own, and the
   power-up stops one cycle after ready instead of three. A calibration whose ready never
   rises now prints a failing ready figure (1000 cycles); it printed the window length
   before, which the ready row would have passed.

Tried and not taken: the delay bench's measuring transient at a 40 ps cap read the slow
delay 8.6 ps short (1.4205 against 1.4291 ns) for 27 % less time. A 100 ps cap in the
power-up moved the votes by up to 0.08 mV. KLU took 6 % off one power-up, within the spread
of one run.

**The trim bench cut (2026-12-26).** The trim bench took 388.7 s CPU at typ, 368.3 s at fast_hot
and 441.8 s at slow_cold (`/usr/bin/time signoff sim signoff/shutcal.toml trim --corner X --out
build/t/base_X`, extracted core, commit b81b7df, beside about 8 ngspice runs of other checkouts on
the 8 cores). By the file times of the typ run, the four bisections (52 steps at reltol 1e-4)
took 111 s and each of the two 128-code sweeps about 150 s. Every idea below was timed on the
run.sp that signoff wrote, cut down where a part was tried alone (a sweep alone takes the
bisected trips of the b81b7df run), and run by `ngspice -b` with signoff's start-up file in
build/x of this checkout. CPU times move by about 15% with the load
on the machine, so a change of a few percent was not counted as a gain.

| idea | run | CPU | figures against the b81b7df deck | taken |
|---|---|---|---|---|
| brackets on the same 0.0366 mV grid: code 64 within ±9.4 mV (9 steps), 63 within ±4.7 mV of 64 (8 steps), 0 and 127 within 75 mV of 64 on their side (11 steps each) | bisections alone, typ | 73.6 s (about 111 s before) | trips at 64 and 63 equal, at 0 and 127 one step (0.037 mV) apart | yes |
| the same at a 100 ps step cap | bisections alone, typ | 70.6 s | trips as at 40 ps | no, 4% |
| the same at reltol 3e-4 | bisections alone, typ | 72.2 s | code 127 one step further | no, no gain |
| no dip and din saved in the bisections, no q in the sweep, the sweep ending half a period after its last edge | with the rows below | not timed alone | none read | yes |
| the two sweeps at a 100 ps cap | sweeps alone, typ | 216.5 s for both | step_max 0.8139 against 0.7691 mV | no |
| one sweep, each code read once 1 mV below its linear estimate, the stage-1 gain G1 read again 4 mV below at codes 0, 1, 32, 64, 96 and 127 and interpolated in code between them | sweep alone, typ and fast_hot | 168.2 and 163.8 s | steps within 0.003 mV but the one from code 0 to 1, 0.013 mV (typ) and 0.078 mV (fast_hot) off | no |
| as above, G1 at codes 0 and 1 from a second short run, also 4 mV below | sweep alone, fast_hot | 172.3 s | step 0 to 1 still 0.046 mV off | no |
| as above, the second run and the first two codes of the sweep at +3 and -3 mV, as the two sweeps had read them | sweep alone, typ and fast_hot | 164.8 and 165.8 s | every step within 0.0029 mV, crosscheck equal at typ | yes |
| that sweep at reltol 2e-3 | sweep alone, typ | 176.7 s | steps up to 0.064 mV off | no |
| that sweep at a 60 ps cap | sweep alone, typ | 150.1 s | steps up to 0.163 mV off | no |

G1 varies smoothly with code (by 0.5% at typ and 0.7% at fast_hot from the ends to code 64),
and each code's level lies within about 1.6 mV of its trip, so an interpolated G1 moves a trip
by less than 0.01 mV. Code 0 is read in the second decision after the operating point, where the
trip still depends on the decisions before it. Its G1 and read therefore have to come from a
pair of runs that start as the two sweeps did, one at -3 mV with every decision a 0 and one at
+3 mV with every decision a 1. A single level is more sensitive to the step cap than the pair of
levels was, most likely because an error that the two waveforms shared cancelled in the
interpolation. The
sweep keeps the 40 ps cap and reltol 1e-3.

The bench now runs the narrower bisections, the short run (warm-up and codes 0 and 1 at +3 mV)
and one sweep of 133 decisions. Its figures, extracted core, from `signoff sim` of commit
97325ec into build/t/new_X, against those of build/t/base_X, are listed here (mV):

| figure | typ before / after | fast_hot before / after | slow_cold before / after |
|---|---|---|---|
| range_pos_mv | 44.861 / 44.898 | 60.168 / 60.132 | 29.260 / 29.297 |
| range_neg_mv | 45.520 / 45.483 | 60.681 / 60.718 | 29.663 / 29.663 |
| step_max_mv | 0.7691 / 0.7710 | 1.0289 / 1.0292 | 0.5501 / 0.5502 |
| step_end_low_mv | 0.7517 / 0.7516 | 0.9650 / 0.9656 | 0.4741 / 0.4741 |
| step_end_high_mv | 0.7540 / 0.7542 | 1.0289 / 1.0292 | 0.5444 / 0.5444 |
| step_min_mv | 0.4853 / 0.4858 | 0.4266 / 0.4273 | 0.3701 / 0.3720 |
| step_63_64_mv | 0.5859 / 0.5859 | 0.5127 / 0.5127 | 0.4395 / 0.4395 |
| crosscheck_mv | 0.1094 / 0.0965 | 0.2809 / 0.3193 | 0.5076 / 0.5174 |

The trips at codes 0 and 127 moved by one bisection step (0.037 mV) or not at all. The narrower
brackets lie on the same grid, so their last steps try the same inputs, but after other
decisions. The crosscheck moved with them. Of the 127 swept steps, every one lies within
0.003 mV of the b81b7df deck at typ and fast_hot. At slow_cold every step lies within 0.002 mV
but the step from code 1 to 2, which is 0.020 mV smaller. That is the size of the history term
at slow_cold (notes/trip-history.md). Codes 0 and 1 are still read from a level on each side of
the trip, after a 0 and after a 1, and the other codes after a 0 alone, so the term can appear
once between codes 1 and 2 and cancel everywhere else. The slow_cold post script of the b81b7df
run was run again by the reader of that commit, because the reader had changed before the run
ended.

The CPU time at typ came to 285.1 s against 388.7 s, at fast_hot 288.8 s against 368.3 s and at
slow_cold 266.2 s against 441.8 s, but these runs were made at different loads (the b81b7df runs
beside about 8 other ngspice runs, the new ones beside 2 to 4). The two typ decks run side by
side at the same time (`ngspice -b` on the two run.sp files, build/x/pair_old and pair_new)
took 435.5 s and 257.8 s, 59% of the time before, and the two fast_hot decks run the same way
(build/x/pairfh_old and pairfh_new) 556.9 s and 310.7 s, 56%. By the file times of pair_new, the bisections
(43 clock edges at reltol 1e-4) took 110 s of its 259 s and the sweep's 136 decisions the rest.
Half of the time before was not reached: the bisections need their 0.037 mV step at codes 0 and
127 and reltol 1e-4, and the sweep needs a read of every code at the 40 ps cap and reltol 1e-3.

**Whole run of commit f9e0614 (2026-12-26, third session).** `time bash .ci/run` on a clean clone
(`git clone` of main) with an empty HOME, nproc 8, nothing else of this project's running, from
18:55:47 UTC: real 32 min 33 s, user 233.7 min, sys 1.4 min, so 235.1 CPU-minutes. Exit 0;
core.toml SIGNOFF PASS; shutcal.toml SIGNOFF OPEN (energy and model_agreement_each, on
signoff/pending); its three planted faults caught in 171 s. The spec rows took 1730 s of wall
time. From the file times of each run folder (start to last file, with eight runs on eight
cores the wall time of a run is about its CPU time), the runs add up to 227 minutes:

| bench | minutes | runs | share | a run |
|---|---|---|---|---|
| calibrate | 120.2 | 50 | 52.9 % | typ 87 s, fast 111 s, fast_hot 105 s, slow_cold 129 s, slow 291 s |
| trim | 20.4 | 5 | 9.0 % | 225 to 267 s |
| carry | 18.8 | 10 | 8.2 % | 106 to 121 s |
| delay | 12.9 | 5 | 5.7 % | 143 to 165 s |
| function | 12.5 | 5 | 5.5 % | 140 to 158 s |
| offset | 9.5 | 30 | 4.2 % | 19 s |
| end_pos, end_neg | 15.0 | 4 | 6.6 % | 211 to 235 s |
| history | 6.4 | 3 | 2.8 % | 118 to 141 s |
| model | 5.9 | 5 | 2.6 % | 61 to 76 s |
| the rest | 5.7 | 14 | 2.5 % | lowvdd, flow, energy, noise, logic, tgsw_ron |

This is over the 200 CPU-minutes by 35. The same deck ran faster earlier in the day: the
power-up transient of calibrate typ sample 1 alone (`ngspice -b` on its deck, xtrtol 7,
reltol 1e-3) took 57.8 s CPU in a run that ended at 17:28 UTC, beside two other ngspice runs,
and 82.4, 88.4 and 87.2 s in runs that ended at 19:37, 19:39 and 19:45 UTC, alone on the
machine, with no steal time in /proc/stat. The machine's speed for the same work moved by half
between these times, so a CPU-minute figure is only comparable with the reference deck's time
beside it. The per-bench figures of the
rounds above were taken between 17:00 and 18:50 UTC.

After that run, three more cuts, each on the same netlists: the range-end sessions at reltol
3e-4 in place of 1e-4 (end_pos and end_neg at typ: residuals 0.3711 mV in both; the moves'
residuals 0.9492 and -0.3008 against 1.0117 and -0.2695 mV at 1e-4 for end_pos, within two
steps of 0.031 mV, well inside the rows' 1.5 mV), carry's codes 31 and 95 bracketed within
75 mV of code 63 on the same grid (every trip equal or one step of 0.0366 mV apart, the
largest carry step 0.5469 mV in both), and the offset bench's bracket at +-37.5 mV on the same
grid (offsets 6.7932 and 13.019 mV in both, samples 1 and 2).

**Whole run of commit 89dbe26 (2026-12-26, third session).** The same way, from 19:45:55 UTC:
real 31 min 40 s, user 227.5 min, sys 1.3 min, so 228.8 CPU-minutes, nproc 8. Exit 0;
core.toml SIGNOFF PASS; shutcal.toml SIGNOFF OPEN (energy and model_agreement_each, on
signoff/pending); its three planted faults caught in 146 s. The reference deck above took
87.2 s CPU just before the run and 66.9 s just after it (57.8 s at 17:28 UTC). Against the
run of commit a149d76 (345 CPU-minutes) this is 34 % less, but 28.8 CPU-minutes over the 200
that CI's smaller machine can give; it stays on signoff/pending (ci_time). Its runs add up
to 222 minutes by the same file times: calibrate 116.5, trim 26.6 (20.4 in the run before, the
same decks), carry 16.7, delay 13.8, function 10.0, offset 9.6, history 6.1, the end benches
11.8, model 4.7 and the rest 5.7. What is left is the
cost of the decisions themselves: 93 % of the time goes into loading the PSP devices (ngspice
`acct` on the power-up: 79.0 of 87.2 s in matrix load, 22851 iterations at 3.5 ms), about 430
of them, 258 the trim array's unit fingers, and calibrate's 50 power-ups of 54 cycles, the slow
corner's replay (about 75 cycles a sample at reltol 1e-4) and the bisections of every row are
cycles that the rows need. Every row's figures in that run are those of section 5 of the
README. Against the run of commit f9e0614 (values.csv of both runs compared) only the range-end
figures and three of carry's steps changed. The end_neg session at slow_cold at reltol 3e-4
ended on code 3 in place of 2, a last-bit vote gone the other way, so its residual is +0.4492
against -0.0195 mV (one step) and its drift row's residual 0.1914 against 0.6602 mV; the other
range-end figures moved by 0.008 to 0.062 mV (up to two bisection steps of 0.031 mV). Carry's
largest step at samples 2, 3 and 4 moved by 0.031 to 0.063 mV (its trips one step of 0.0366
mV apart, as in the comparison before the run).

**Whole run of commit 80d20f9 (2026-12-26).** After a refactor that leaves calibrate's generated
control blocks unchanged (compared as text) and a shared helper for the bisection tests, the
same way from 20:41:09 UTC: real 32 min 1 s, user 226.1 min, sys 1.3 min, so 227.5
CPU-minutes. Exit 0, core.toml SIGNOFF PASS, shutcal.toml SIGNOFF OPEN on the same two rows,
faults 3 of 3 in 177 s; values.csv identical to the run of 89dbe26. The reference deck took
71.5 s before and 69.4 s after.

**Fourth round: the integration method (2026-12-26, fourth session).** The run of 80d20f9 was
27.5 CPU-minutes over. The CPU time of a transient follows its Newton iterations (3.5 to
3.7 ms each on this machine, whatever its load), so the settings below were compared by the
iterations that ngspice's `acct` counts, not by seconds. The deck is the power-up transient
of calibrate typ sample 1 (netlists of commit 80d20f9, extracted core, `ngspice -b` in
/work/exp/lte), with dip - din read where their mean falls to 0.6 vdd on each of the 35
vote decisions and referred to the input by G1 = 4.32 (model bench, typ), against gear at
trtol 1 and reltol 1e-4 (the most accurate setting of the third round):

| setting | iterations | timepoints | votes against the reference, max / rms (mV) |
|---|---|---|---|
| gear, xtrtol 7, reltol 1e-3, 40 ps cap (plain corners until now) | 22807 | 7062 | 0.041 / 0.020 |
| gear, 3e-4, 40 ps (range ends until now) | 28099 | 7869 | 0.019 / 0.005 |
| gear, 1e-4, 40 ps (slow corner until now) | 38748 | 9402 | 0.013 / 0.003 |
| gear, 1e-3, 100 ps | 16603 | 4182 | 0.081 / 0.039 |
| gear, 1e-3, 200 ps | 16387 | 3423 | 11.3 / 5.0 |
| gear, 1e-3, 200 ps and a step guard (below) | 19458 | 4402 | 0.023 / 0.010 |
| gear, 1e-4, 200 ps and the guard at 0.8 ns | 37484 | 7607 | 0.012 / 0.008 |
| trap, 1e-3, 40 ps | 21808 | 6885 | 0.007 / 0.005 |
| trap, 1e-3, 60 ps | 17957 | 5125 | 0.026 / 0.007 |
| trap, 1e-3, 100 ps | 15356 | 3896 | 0.073 / 0.040 |
| trap, 1e-3, 200 ps and the guard | 16495 | 3684 | 0.019 / 0.007 |

With a 40 ps cap about 5000 of the 7062 timepoints sit on the cap, away from the clock edges.
A larger cap halves the timepoints but each takes more iterations (4.8 against 3.2 at
200 ps), and the first-stage integration in the first 0.8 ns after the rising edge needs the
small steps: the 200 ps cap alone moved votes by up to 11 mV. The step guard tried here was an
isolated node driven by 1 - cos(2 pi t / 0.4 ns) in the first 0.8 ns of each cycle and zero
elsewhere, across 1 pF, so that the truncation-error control keeps the steps near 35 ps there
while the cap lets the reset phase run at 200 ps. It works, but trap at a 60 ps cap gives the
same iterations with no extra device in the decks, and the guard buys nothing at 1e-4, where
the error control already sets the steps. Not taken.

Trap at reltol 1e-3 and a 40 ps cap lies as close to the reference as gear at 1e-4 does, for
56 % of its iterations. The project used gear from its first benches with no reason
recorded; the kit note on SG13G2 MOS says gear at reltol 1e-4 helped where transients stopped
with 'timestep too small'. No deck of the runs below stopped.

Taken, in calibrate (benches/calibrate.py sets method and reltol in each control block):
- the plain corners and the slow corner's replay: trap at reltol 1e-3; the power-up at a
  60 ps cap at the plain corners and 40 ps at slow, every bisection at 40 ps;
- the range ends keep gear: 3e-4 in the session and 1e-3 for the end code's trip.

`signoff sim signoff/shutcal.toml calibrate --corner X -j 8` (extracted core, netlists of
80d20f9 with this change, into build/t4), ten samples a corner, against the CI run of
80d20f9 (`/usr/bin/time` user time of the whole sim; the CI figure is ten times a sample's
span from its files' times, eight runs at once in both):

| corner | CPU, ten samples | CI run of 80d20f9 | figures against that run |
|---|---|---|---|
| slow | 1506 s | about 2910 s | every code, residual and raw offset equal (one raw offset one step of 0.029 mV off); weights within 0.05 mV (their brackets' resolution); the model's replay now gives the transistors' code at 9 samples of 10 (7 before): samples 1, 3 and 10 agree, sample 4 differs by one code (0.632 mV), a tie as in notes/model-replay.md; mean model_gap 0.023 mV |
| slow_cold | 844 s | about 1290 s | every code equal; residuals within one step (0.039 mV); drift moves within 0.04 mV |
| typ | 682 s | about 870 s | codes equal but sample 1 (47 against 46, the code that gear at 1e-4 gives, with its residual 0.4492 mV) and sample 4 (77 against 78, residual -0.5273 against 0.1367 mV, a last-bit vote); residuals within one step otherwise |
| fast | 740 s; 776 s with the residual's bisection at 40 ps | about 1110 s | every code equal; residuals within two steps (0.078 mV) at 60 ps, equal or one step apart at 40 ps |
| fast_hot | 710 s | about 1050 s | every code equal; residuals equal or within two steps (0.078 mV), the residual's bisection at 60 ps in this run |

At fast the residual's bisection at a 60 ps cap lay two steps (0.078 mV) from the same
bisection at reltol 1e-4 and a 10 ps cap (gear and trap gave the same there: -0.1367 mV at
sample 1, +0.2930 mV at sample 3); at 40 ps it lies within one step. So only the power-up
takes 60 ps. The range-end benches with the control block's gear reproduce the run of 80d20f9
exactly (end_pos and end_neg at typ: 0.3711, 0.3711, 0.9492 and 1.0117 mV), which also shows
that `option method` in a control block takes effect for the next transient.

Tried and not taken: trap at reltol 1e-3 in the trim bench (bisections and sweep, typ):
code 0's trip moved 0.11 mV from gear at 1e-4, the sweep's step from code 0 to 1 from 0.7516
to 0.9217 mV (step_max 0.771 to 0.922 mV). Far from zero input, where codes 0 and 127 trip
(about 45 mV), reltol 1e-3 is not accurate enough with either method (gear at 1e-3 placed
them 0.15 mV off, the third round), so the trim bench, the delay bench (which bisects the
same codes) and the range-end sessions keep their settings.

The function and low-supply decks (benches/decide_body.inc) read decisions as signs only and
now run trap at reltol 1e-3 and a 60 ps cap: function at typ and slow and lowvdd at typ gave
the same codes (75 at typ, 64 at 0.95 V) and no wrong decision, in 109, 83 and 87 s CPU
against 140 to 158 s a corner in the CI run of 80d20f9.

**Whole run of commit 3edf54d (2026-12-26, fourth session).** `time bash .ci/run` on a clean
clone with an empty HOME, nproc 8, nothing else of this project's running, from 22:40:23 UTC:
real 27 min 54 s, user 192.9 min, sys 1.2 min, so 194.2 CPU-minutes, within the 200. Exit 0;
core.toml SIGNOFF PASS; shutcal.toml SIGNOFF OPEN (energy and model_agreement_each, on
signoff/pending); faults 3 of 3 in 178 s. The reference deck took 76.9 s just before the run
and 88.1 s just after it, against 71.5 and 69.4 s around the run of 80d20f9: the machine was
slower, not faster, than for that run. By the file times of each run folder the runs add up
to 187 minutes:

| bench | minutes | runs | a run |
|---|---|---|---|
| calibrate | 89.0 | 50 | typ 86 s, fast 83 s, fast_hot 69 s, slow_cold 108 s, slow 188 s (87, 111, 105, 129 and 291 s in the run of 89dbe26) |
| trim | 26.2 | 5 | |
| carry | 15.8 | 10 | |
| delay | 12.7 | 5 | |
| end_pos, end_neg | 10.7 | 4 | |
| offset | 8.8 | 30 | |
| function | 7.8 | 5 | |
| history | 5.6 | 3 | |
| model | 5.0 | 5 | |
| the rest | 5.1 | 14 | energy, lowvdd, flow, noise, logic, tgsw_ron |

Against the run of 80d20f9 (values.csv of both compared) only calibrate's figures changed: the
residuals of 13 of the 50 samples, each by one or two bisection steps (0.039 or 0.078 mV) but
typ samples 1 and 4, whose last bit went the other way (0.2148 to 0.4492 mV and 0.1367 to
0.5273 mV; the worst residual over all corners stays 0.566 mV, fast_hot sample 3); five of the
drift row's samples by 0.008 to 0.039 mV (worst 0.3555 against 0.3477 mV); and the model's
replay, which now gives the transistors' code at nine slow samples of ten (mean 0.0225 against
0.0472 mV, the worst sample 4 at 0.632 mV). Every other row's figure is equal. The trim, carry,
delay and offset benches keep gear; their share (63 minutes) is where a next cut would come
from.


**Whole run of commit f614f2f (2026-12-26, fourth session).** The same way, after commits that
change only README, notes, the review table and signoff/pending, from 23:11:40 UTC: real
28 min 6 s, user 196.3 min, sys 1.3 min, so 197.6 CPU-minutes, within the 200. Exit 0,
core.toml SIGNOFF PASS, shutcal.toml SIGNOFF OPEN on the same two rows, faults 3 of 3 in
174 s; values.csv identical to the run of 3edf54d. The reference deck took 78.7 s just after
the run. Eight copies of it run at once took 92.9 to 102.5 s each, and one alone 95.1 s right
after them, so the cost of sharing the cores could not be told apart from the machine's own
drift. The two runs lie 2.4 and 5.8 CPU-minutes under the 200 on a machine whose speed for the
same deck has ranged from 57.8 to 95.1 s in one day: the next cut, if one is needed, is in the
gear benches (trim, carry, delay, offset: 63 of the 187 run-minutes).

Tried after those runs and not taken (extracted core, `signoff sim ... -j 8` into build/t4,
compared with the run of f614f2f):
- the plain power-ups at an 80 ps cap: on the typ power-up deck 16181 iterations against
  17957 at 60 ps, votes within 0.023 mV of the reference, and every code and residual equal at
  typ, fast and fast_hot; but at slow_cold sample 3 a last-bit vote went the other way (code
  46, residual 0.4492 mV, drift row 0.4023 mV, against 45, -0.0195 and 0.1602 mV). The same
  power-up at 40 ps (trap, 1e-3) and with gear at 1e-4 both end on 45 (/work/exp/sc3), so the
  80 ps cap moved the vote;
- trap at a 60 ps cap in the carry bench: 101.6 against 118.5 s CPU for fast_hot sample 3
  run side by side with its gear deck, but the worst carry step moved from 0.8906 to
  0.8281 mV, two steps of the bench's 0.031 mV grid, and two others by one step;
- trap at a 60 ps cap in the offset bench: the sigma of the 30 samples moved from 6.2691 to
  6.2939 mV, with no gain that the machine's drift let show.

**Trap's ringing, read on the waveforms (2026-12-27).** The power-up of calibrate typ sample 1
in the run of f614f2f (trap, 60 ps cap) against the run of 80d20f9 (gear, 40 ps), both
/work/ci*/build/signoff/shutcal/spec/calibrate/typ_sample_1/powerup: clk and q have the same
phases, levels and overshoot in both (clk 1.278 against 1.274 V at the top, the same undershoot;
q moves to 1.18 V and back 0.7 ns into each evaluation in both, and ready rises after the same
50 cycles). The difference is point-to-point ringing after each clock edge on the stiff
logic nodes, the known artefact of trapezoidal integration: on clk after a rising edge
1.233, 1.164, 1.229, 1.176, 1.220 V at successive timepoints, where gear gives 1.161, 1.198,
1.205, 1.203 V. Counted as successive steps of opposite sign above 50 mV on clk: 65 in the
typ power-up deck at 60 ps, none with gear; above 10 mV on q 48 against 14; on dip and din
none above 10 mV with either method. The comparison of the 35 votes' dip - din against gear at
1e-4 and trtol 1 (the table above) is what shows that the decisions do not see it. Damping it
with `.option xmu` was tried on the same deck: xmu 0.49 left 38 of the 65 and moved the votes
to 0.038 mV of the reference, xmu 0.45 removed them and moved the votes to 0.082 mV (0.026 mV
without). Not taken.
The function deck shows the same artefact larger on the output flip-flop's Q (qff), which no
circuit loads: in the typ run of f614f2f it rises to 1.271 V and then alternates 1.139, 1.243,
1.164, 1.228 V ... over 0.6 ns after each change (steps up to 0.33 V, 241 alternations above
50 mV), where gear at 40 ps (run of 80d20f9) rises smoothly to 1.225 V with none. The judge
reads qff 1.5 periods after the edge, where it lies on a rail in every decision of both runs
(0 wrong decisions at every corner, the same codes). The deck is kept on trap for its time;
its waveform after a qff edge is not the flip-flop's.

**Whole run of commit 751d3fa (2026-12-27).** `git clone` of main into /tmp/x, empty HOME,
nproc 8, from 00:14:11 UTC. The commit renames a constant of calibrate.py and rewords its
comment; the control blocks it writes were compared as text with those of f614f2f and are
equal. Real 34 min 52 s, user 245.5 min, sys 1.5 min, so 247.0 CPU-minutes, over the 200.
Exit 0, core.toml SIGNOFF PASS, shutcal.toml SIGNOFF OPEN on the same two rows, faults 3 of
3 in 201 s, values.csv identical to the runs of 3edf54d and f614f2f. (The lock check reads
N/A in /tmp, where ../shared/lock does not exist; the clones in /work compared it.) The
reference deck took 95.1 s just after the run, against 76.9 to 88.1 and 78.7 s around the two
runs that met the limit. Three runs of the same decks thus gave 194.2, 197.6 and 247.0
CPU-minutes, in the ratio of the machine's speed; ci_time goes back on signoff/pending.


**Whole run of commit 5ed7f43 (2026-12-27, fourth session).** `git clone` of main into /work/ci1,
empty HOME, nproc 8, nothing else running, from 01:40:33 UTC: real 19 min 0 s, user 106.9 min,
sys 0.6 min, so 107.5 CPU-minutes. Exit 0, core.toml SIGNOFF PASS, shutcal.toml SIGNOFF OPEN
on energy and model_agreement_each (both on signoff/pending), faults 3 of 3 in 97 s. Every row's
worst figure equals that of the run of 3edf54d (energy 331.02 fJ, residual 0.5664 mV, delay at
slow 1.4291 ns, model_agreement_each 0.6318 mV at slow sample 4, and the rest). The machine had
just started. The reference deck, re-made from this commit's calibrate typ sample 1 (its
power-up alone, gear, reltol 1e-3, 40 ps cap, xtrtol 7, as before), took 37.4 s before the run
and 41.6 s after it, and eight copies of it run at once took 36.7 to 37.1 s each, so eight
ngspice on the eight cores do not slow each other.

The four runs of these decks, with the reference deck beside each:

| commit | CPU-minutes | real | reference deck |
|---|---|---|---|
| 3edf54d | 194.2 | 27 min 54 s | 76.9 to 88.1 s |
| f614f2f | 197.6 | 28 min 6 s | 78.7 s |
| 751d3fa | 247.0 | 34 min 52 s | 95.1 s |
| 5ed7f43 | 107.5 | 19 min 0 s | 37.4 to 41.6 s |

The whole run follows the machine's speed, about 2.4 to 2.9 CPU-minutes for each second of the
reference deck. Three of the four runs are within the 200 CPU-minutes; the one that was not ran
when the reference deck took 95 s, and a machine that slow would need the same again. ci_time
leaves signoff/pending on the run of 5ed7f43.

**Whole run of commit f106a67 (2026-12-27, the energy round's sizes).** `git clone` of main into
/work/ci2, empty HOME, nproc 8, from 04:02:34 UTC, beside `make crossings` (3 cores) and two
`signoff sim` runs for the datasheet: real 24 min 51 s, user 143.0 min, sys 0.9 min, so 143.9
CPU-minutes. The reference deck took 47.8 s just before it (37.4 s at 01:40 UTC). The run added
the model bench's device sensitivities at every corner and a sixth model run at typ and 1.08 V
for the raw sigma goal (about 5 CPU-minutes with the planted fault's runs). Every row and goal
passed; the fault check failed on a patch that no longer applied (remade in commit ffed90a).

**Whole run of commit 6fe8375 (2026-12-27).** `git clone` of main into /work/ci3, empty HOME, nproc
8, from 04:36:06 UTC, beside `make offset200` on 3 cores: real 27 min 18 s, user 145.9 min, sys
0.9 min, so 146.8 CPU-minutes. The reference deck took 56.8 s before and 54.6 s after. Exit 0;
core.toml and shutcal.toml both SIGNOFF PASS (faults 3 of 3 in 191 s), values.csv identical to
the run of f106a67. About 2.6 to 3.0 CPU-minutes for each second of the reference deck, as
before; at the slowest speed seen (95 s) this would be about 270.

**Whole run of commit a1f0395 (2026-12-27).** `git clone` of main into /work/ci4, empty HOME, nproc
8, from 05:04:58 UTC, nothing else running: real 20 min 34 s, user 135.2 min, sys 0.9 min, so
136.1 CPU-minutes; the reference deck took 55.3 s after it. Exit 0, core.toml and shutcal.toml
both SIGNOFF PASS (faults 3 of 3 in 204 s), values.csv identical to the runs of f106a67 and
6fe8375.
