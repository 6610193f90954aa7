# Model replay in the calibrate bench: the trim transfer is not additive across 63/64

**Failure.** The first replay measured this sample's bit weights up from code 64 (codes 65,
66, 68, 72, 80, 96) and the MSB down from it (code 0), and summed them: T(code) = sum of
b_k w_k. At slow, sample 1 (extracted core, `signoff sim signoff/shutcal.toml calibrate
--corner slow --samples 2 --out build/lead/agree1`, working tree of commit aafefac), the MSB
measured from code 0 was 34.12 mV against 32.83 mV for bits 0 to 5 together, so the sum put
the 63/64 step at 1.29 mV. Measured directly in the next run (build/lead/agree2), the 63/64
step of that sample is 0.88 mV. A replay with the summed weights misplaces every code below
64 by up to 0.4 mV, twice the 0.2 mV of the agreement goal.

**Cause.** The per-code weight falls from 0.539 mV at code 64 to 0.518 mV a code by code 96,
and the sum of the lower bits measured down from 63 reaches code 0 within 0.22 mV of the
direct trip point. The array's effect on the trip point depends on the capacitance already
switched in, so a weight measured from one code does not hold at another far from it.

**Fix.** The replay sums weights one half at a time: codes from 64 up with weights measured up
from 64, codes below 64 with weights measured down from 63 (codes 62, 61, 59, 55, 47, 31),
and the 63/64 step measured. The brackets sit on the nominal weight from the 64/65 step,
+-6% and 0.25 mV, to 0.02 to 0.04 mV at the end; a trip point outside its bracket prints
model_gap_mv = 1000 rather than stopping the sample. With this, two samples at slow gave a
model code equal to the transistors' and residuals within 0.009 and 0.013 mV of them
(build/lead/agree2, same tree with the first brackets of +-10% and 0.4 mV).

The model bench keeps its own form (notes/model-parameters.md): it measures the step at
code 63 directly and scales bits 0 to 5 below code 64 to keep it.

**Bracket miss (2026-12-26).** With the brackets centred on multiples of the 64/65 step, slow
sample 8 (`signoff sim signoff/shutcal.toml calibrate --corner slow --samples 10 --out
build/plots/cal_slow`, commit 94fc928) missed the brackets of codes 80, 96, 47 and 31. The
64/65 step is bisected to 0.047 mV, and 16 or 32 times that error is as large as the bracket.
The sample printed model_gap_mv = 1000, which fails the agreement rows. Each bracket is now
centred on twice the weight measured just below it. The other nine samples gave model codes
equal to the transistors' and |residual| differences of 0.0004 to 0.030 mV, with a mean gap of
+0.010 mV.

**One half (2026-12-26).** The model's search stays in the half that its first bit chooses, and
that bit is kept when the calibration-mode trip at 64 lies below the median of bit 6's five
vote noises. The session now measures only that half's trip points (both when the trip lies
within 0.05 mV of the median), which saves 28 to 39 of 67 bisection steps a slow sample
(notes/ci-time.md). A model search that leaves the measured half prints model_gap_mv = 1000.
Two slow samples gave the same weights, model codes and model_diff as with both halves.

**Tolerance (2026-12-26).** At reltol 1e-3 the bisected trips and the power-up's decisions
differ by about 0.02 to 0.03 mV, and a vote that close to the model's trip estimate can flip
the last bit: two of ten slow samples differed by one code in a CI run (notes/ci-time.md). At
1e-4 the same two decks agreed to 0.002 mV, so the slow corner's sessions run at 1e-4.
Since the fourth CI-time round (notes/ci-time.md) they run with trap at reltol 1e-3, whose
power-up votes lie within 0.007 mV of gear at 1e-4 and trtol 1. In `signoff sim ... calibrate
--corner slow` of that change (build/t4/cal_slow) the transistors' codes and residuals were
those of the CI run of 80d20f9, and the replay gave the transistors' code at 9 samples of 10
(7 of 10 in that run); sample 4 differed by one code.

**Votes on a tie (2026-12-26).** In the CI run of commit e9b22b4 (reltol 1e-4) slow sample 1
calibrated to code 42 and the model's replay to 41: bit 1's third vote lay 0.001 mV below the
model's trip estimate for code 42, and the transistors, with the same noise value, took it the
other way. No replay of a sampled offset can settle a vote that close: the history term alone
(up to 0.02 mV at slow_cold, notes/trip-history.md) and the bisections' step (0.02 to 0.05 mV)
are larger. When the decisive vote of the last bits lies within about 0.02 mV of the trip, the
codes differ by one and the residuals by a step (about 0.6 mV), above the project's 0.2 mV for
each sample. The rate is of the order of one sample in ten: the CI run of commit 498250b had
none in ten, that of 0a54433 (reltol 1e-3) two and that of e9b22b4 (1e-4) one (sample 1).
The row model_agreement_each stays printed and on signoff/pending; the locked row (the mean
over the ten samples) is met, and calibrate prints codes_differ for each sample.

**With the energy round's sizes (2026-12-27).** `signoff sim signoff/shutcal.toml calibrate
--corner slow -j 8` on the extracted core of commit 0dcd0eb: the model's code equals the
transistors' on all ten slow samples, model_diff at most 0.056 mV (sample 5), so
model_agreement_each is met and leaves signoff/pending. The mechanism above is unchanged: a
vote of the deciding bit within about 0.02 mV of the model's trip can still put the model's
code one from the transistors' on another draw.
