# Residual after the allowed temperature and supply move

**Bench.** The calibrate bench at slow_cold (benches/calibrate.py, notes/calibrate-bench.md):
the calibration with the logic acting at the corner's temperature and supply, the code
frozen by the wrapper's override, the residual at the pins by bisection, then the trip
point again after each move that the recalibration rule allows and that stays in the
operating range (4 K, 6 mV, alone and together; `option temp` and the supplies changed in
the same session, so the sample's mismatch is kept). The input common mode is vdd/2 and
follows the supply. The row `recalibration_drift` holds the worst magnitude over the moves
at slow_cold on the residual row's 10 samples. Until 2026-12-25 this was a bench of its
own (`drift`), which repeated the power-up calibration of the same samples; it was folded
into calibrate to save that run in CI (notes/ci-time.md).

**First run.** `signoff sim signoff/shutcal.toml drift --corner slow_cold --samples 2`,
schematic, first circuit, 2026-12-25, rule 7 K and 12 mV: codes 51 and 55, residual +0.06
and +0.41 mV before the move, worst after a move 0.20 and 0.33 mV (+7 K and +12 mV). One
sample takes about 160 s on one core.

## Range ends

The samples' corrections are 12 mV or less. The largest correction is at the ends of the
trim range, which runs from about ±29 mV at slow_cold to ±60 mV at fast_hot, so the rule
is set there. The end benches (`end_pos`, `end_neg`; notes/range-end-calibration.md) find
the trip point of code 127 or 0 at the corner under the override, calibrate with the logic
against a reference 1 mV inside it, freeze the code and bisect the trip point after each
move (7 steps within ±2 mV, 0.031 mV, reltol 1e-4). Nominal devices, extracted core.

**Measurement at the old rule (7 K, 12 mV).** Commit 05eb667, `signoff sim
signoff/shutcal.toml end_pos end_neg --corner slow_cold,typ,fast_hot -j 3 --out
build/drift/m1`, extracted core, 2026-12-26. The table gives the residual against the
reference (mV) after calibration and after each move in range.

| end, corner | end trip | reference | code | calibrated | dT only | dV only | both |
|---|---|---|---|---|---|---|---|
| end_pos, slow_cold | +29.31 | +28.31 | 125 | -0.020 | +0.559 (+7 K) | +0.621 (+12 mV) | +1.215 |
| end_neg, slow_cold | -29.69 | -28.69 | 2 | -0.020 | -0.598 (+7 K) | -0.660 (+12 mV) | -1.223 |
| end_pos, typ | +44.94 | +43.94 | 126 | +0.254 | +0.801, -0.324 | +0.832, -0.355 | +1.395 (+7 K, +12 mV) |
| end_neg, typ | -45.44 | -44.44 | 1 | -0.215 | -0.793, +0.332 | -0.856, +0.395 | -1.418 (+7 K, +12 mV) |
| end_pos, fast_hot | +60.06 | +59.06 | 126 | -0.020 | -0.629 (-7 K) | -0.598 (-12 mV) | -1.223 |
| end_neg, fast_hot | -60.81 | -59.81 | 1 | +0.098 | +0.707 (-7 K) | +0.707 (-12 mV) | +1.301 |

At typ the two figures of a single move are for +7 K and -7 K, or +12 mV and -12 mV; the
moves of opposite signs together left at most 0.293 mV. The trip point of code 64 on the
same netlists (offset bench, `signoff sim signoff/shutcal.toml offset --corner slow_cold
--samples 0 --at temp=-20,-13 --at vdd=1.08,1.092`, and the same at fast_hot with 78 and
85 C, 1.308 and 1.32 V, commit 05eb667, extracted core) lay between -0.092 and +0.055 mV and
moved by at most 0.037 mV (one bisection step), so the correction is the trip point of the
frozen code and the shift of that trip point is the drift of the correction. At typ
(20, 27 and 34 C, 1.188, 1.2 and 1.212 V, commit 13c93a2) it lay between +0.018 and
+0.055 mV.

**Coefficients.** Shift of the frozen code's trip point per kelvin and per 10 mV of supply,
from the single moves of the table (mean of both signs at typ), in mV and per mV of
correction. One bisection step is ±0.005 mV/K and ±0.026 mV per 10 mV.

| end, corner | correction | per K | per K, relative | per 10 mV | per 10 mV, relative |
|---|---|---|---|---|---|
| end_pos, slow_cold | +28.3 mV | 0.083 mV | 0.29 %/K | 0.534 mV | 1.89 % |
| end_neg, slow_cold | -28.7 mV | 0.083 mV | 0.29 %/K | 0.534 mV | 1.86 % |
| end_pos, typ | +44.2 mV | 0.080 mV | 0.18 %/K | 0.495 mV | 1.12 % |
| end_neg, typ | -44.7 mV | 0.080 mV | 0.18 %/K | 0.521 mV | 1.17 % |
| end_pos, fast_hot | +59.1 mV | 0.087 mV | 0.15 %/K | 0.482 mV | 0.82 % |
| end_neg, fast_hot | -59.6 mV | 0.087 mV | 0.15 %/K | 0.508 mV | 0.85 % |

Both moves raise the magnitude of the correction at every corner and at both ends, and
the two add: a move of both the same way shifted the trip point by 1.141 to 1.234 mV,
within 0.016 mV of the sum of the two single moves in each case.

**Cause.** The trim shifts the trip point by the pair's I/gm times the trim's capacitance
ratio, so a frozen code's correction follows I/gm (notes/trim-drift.md). The pair is in
moderate inversion with its gates at the common mode vdd/2: a supply step raises the
gate-source voltage by half the step, and a temperature rise raises UT and lowers the
threshold. Both raise the inversion level and I/gm. Relative to the correction the effect
is largest at slow_cold, where I/gm is smallest. The range itself scales with I/gm (29.3 mV
at slow_cold against 60.1 mV at fast_hot), and the relative coefficients fall by about the
same factor (0.29 against 0.15 %/K, 1.9 against 0.8 % per 10 mV), so the end of the range
drifts by about the same absolute amount at every corner: 0.08 to 0.087 mV/K and 0.48 to
0.53 mV per 10 mV.

**Rule.** The residual after a move is at most the calibration residual plus the drift.
With the worst coefficients of the table, 0.087 mV/K (fast_hot) and 0.534 mV per 10 mV
(slow_cold), and the worst residual after calibration in the datasheet's electrical
characteristics, 0.527 mV (the residual row, 10 samples at each of 5 corners, CI run of
commit 3de4d62), a rule of 4 K and 6 mV gives

    0.527 + 4 x 0.087 + 0.6 x 0.534 = 0.527 + 0.348 + 0.320 = 1.195 mV,

0.3 mV inside the 1.5 mV limit. The old rule of 7 K and 12 mV gives 1.78 mV by the same
sum. 5 K and 5 mV would give 1.23 mV; 4 K and 6 mV is taken for the larger margin.

**Check of the rule (4 K, 6 mV).** Commit 40d396a, `signoff sim signoff/shutcal.toml end_pos
end_neg --corner CORNER -j 1 --out build/drift/m2_CORNER` for slow_cold, typ and fast_hot,
extracted core, 2026-12-26, every move in range. Residual against the reference (mV):

| end, corner | calibrated | dT only | dV only | both the same way | worst |
|---|---|---|---|---|---|
| end_pos, slow_cold | -0.020 | +0.309 | +0.309 | +0.621 | 0.621 |
| end_neg, slow_cold | -0.020 | -0.348 | -0.348 | -0.660 | 0.660 |
| end_pos, typ | +0.254 | +0.551, -0.106 | +0.520, -0.074 | +0.863, -0.387 | 0.863 |
| end_neg, typ | -0.215 | -0.543, +0.082 | -0.543, +0.082 | -0.856, +0.395 | 0.856 |
| end_pos, fast_hot | -0.020 | -0.379 | -0.316 | -0.660 | 0.660 |
| end_neg, fast_hot | +0.098 | +0.457 | +0.395 | +0.738 | 0.738 |

The worst move was the one that takes temperature and supply the same way in every case.
typ is the worst corner at both ends: there both signs of each move stay in the operating
range, so one of them adds to the calibration residual whatever its sign. At slow_cold and
fast_hot the moves go one way only.

## Rows in CI

`recalibration_drift_end_pos` and `recalibration_drift_end_neg` hold the end benches'
residual_drift_mv to 1.5 mV at slow_cold and typ. At typ the end benches measure the two moves
that take temperature and supply the same way (+4 K and +6 mV, -4 K and -6 mV); the other six
cannot be worse while both coefficients have the same sign. At slow_cold the one such move in
range is +4 K and +6 mV, which the end sessions that the rows range_end_pos and range_end_neg
read already at that corner apply for a few bisection steps more. The first version of these
rows held the top end at typ alone (the bottom end gave 0.856 mV against the top's 0.863 mV,
within a bisection step); both ends at both corners were taken for the whole run, and the end
sessions moved to reltol 3e-4 to pay for them (notes/ci-time.md).

CPU time (user plus sys, /usr/bin/time on `signoff sim ... -j 1`, other runs sharing the 8
cores): end_pos at typ 399 s (commit 13c93a2, build/drift/ci_typ_pos), both ends at typ
898 s (5e44e43, build/drift/ci_typ). Both ends at slow_cold took 618 s (5e44e43,
build/drift/ci_sc) against 561 s before the end codes' first run (a149d76, build/drift/old),
so CI gains about 57 s at slow_cold and 399 s at typ with the top end alone. In the CI run of
commit 89dbe26 the four end runs took 11.8 minutes of the 222 (notes/ci-time.md), with
residuals after the moves of 0.949 and 1.012 mV at typ and 0.777 and 0.191 mV at slow_cold
(end_pos, end_neg).

The rows `recalibration_drift_end_pos` (typ) and `recalibration_drift` (slow_cold, 10 samples)
with the rule of 4 K and 6 mV, extracted core, 2026-12-26:

| row | command, commit | figure |
|---|---|---|
| recalibration_drift_end_pos | `signoff sim signoff/shutcal.toml end_pos end_neg --corner typ -j 1 --out build/drift/ci_typ`, 5e44e43 | 0.863 mV (end_neg 0.856 mV) |
| recalibration_drift | `signoff sim signoff/shutcal.toml calibrate --corner slow_cold --samples 10 -j 2 --out build/drift/cal_sc`, 40d396a | 0.356 mV at sample 10 (0.027 to 0.356 mV) |

The ten samples' codes were 39 to 85 and their residuals after calibration 0.020 to
0.293 mV. With the rule of 7 K and 12 mV the same row gave 0.481 mV at sample 10 (CI run of
commit 3de4d62).

## Failures

**The rule of 7 K and 12 mV at the range ends.** The first rule (notes/trim-drift.md) was set
for a correction of 24 mV with 0.3 mV of drift. At the range ends the run above left
1.418 mV at typ (end_neg, +7 K and +12 mV), and the bound with the worst calibration
residual is 1.78 mV. Cause: the range reaches 60 mV at fast_hot, and the end drifts by the
same absolute amount at every corner. Fix: the rule of 4 K and 6 mV.

**The ±23 mV reference was not the range end.** The end benches calibrated against ±23 mV,
1 mV inside the 24 mV of the trim_range rows. That lies about 6.3 mV inside the range at
slow_cold and 37 mV inside it at fast_hot, so the largest correction was never calibrated.
At slow_cold the search stopped at codes 115 and 14, with residuals of +0.566 and +0.020 mV
(commit a149d76, `signoff sim signoff/shutcal.toml end_pos end_neg --corner slow_cold -j 1`
in an export of that commit with this checkout's build/layout, build/drift/old, extracted
core). Fix: each end bench finds the trip point of code 127 or 0 at its corner first and
places the reference 1 mV inside it. The codes are now 125 and 2 at slow_cold, 126 and 1 at
typ and fast_hot.
