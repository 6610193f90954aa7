# Calibration near the ends of the trim range

**Bench.** `end_pos` and `end_neg` (benches/calibrate.py end_pos, end_neg). A first
ngspice run finds the trip point of code 127 or 0 at the pins under the wrapper's override
(10 bisection steps in 0 to ±128 mV, 0.125 mV, at reltol 1e-3, where the end codes' trips
can lie 0.15 mV off (notes/ci-time.md), well inside the 1 mV margin). The session then calibrates from
a supply ramp with the logic acting against a reference vcmp - vcmn 1 mV inside that trip
point, and bisects the trip point at the pins in normal mode at reltol 1e-4;
residual_end_mv is its distance from the reference. The reference follows the trim range
at each corner and after any resizing. Rows range_end_pos and range_end_neg at slow_cold,
where the range is narrowest. At typ the benches also measure the moves of the
recalibration rule (notes/recalibration-drift.md). The first run is a separate deck
because the session's noise waveform on vcmp and vcmn is written from the reference as a
number.

**First run (failure).** `signoff sim signoff/shutcal.toml end_pos end_neg --corner
slow_cold`, schematic, first-circuit sizes with the trim array of one instance a finger,
nominal devices, 2026-12-25: the search ended on code 127 and code 0, with residuals of
-1.86 and +1.39 mV. T(127) is then about 21.1 mV and T(0) about -21.6 mV in steady
clocking, against the 27.0 and 27.4 mV that the trim bench's bisection read on the
first circuit. The search reaches the ends, but the range there is short of 24 mV.
Cause: the 0.4 um precharge leaves the node with more trim capacitance short of vdd at
the end of each reset phase, which cancels part of the trim (design review C1); the
fix is the sizing (precharge and trim unit) with the extraction allowance.

**Reference from the end codes (2026-12-26).** Commit 05eb667, `signoff sim
signoff/shutcal.toml end_pos end_neg --corner slow_cold,typ,fast_hot -j 3 --out
build/drift/m1`, extracted core, nominal devices. Trip points of the end codes, the codes
found and the residual against the reference:

| corner | code 127 | code 0 | end_pos code, residual | end_neg code, residual |
|---|---|---|---|---|
| slow_cold | +29.31 mV | -29.69 mV | 125, 0.020 mV | 2, 0.020 mV |
| typ | +44.94 mV | -45.44 mV | 126, 0.254 mV | 1, 0.215 mV |
| fast_hot | +60.06 mV | -60.81 mV | 126, 0.020 mV | 1, 0.098 mV |

The trim bench's bisection at reltol 1e-4 gave +29.26 and -29.70 mV at slow_cold (CI run of
commit 3de4d62, datasheet section 5), within the first run's 0.125 mV steps.
