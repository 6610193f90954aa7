# The frozen trim code drifts with temperature and supply

**Run.** benches-style deck (offset.sp with a second bisection at code 96), schematic, tt,
no mismatch, ngspice 45, trip point by bisection to 0.04 mV at codes 64 and 96;
T(96) = V_trip(96) - V_trip(64):

| temperature | supply | T(96) |
|---|---|---|
| 27 C | 1.2 V | 21.86 mV |
| 85 C | 1.2 V | 24.17 mV (+10.6 %) |
| -20 C | 1.2 V | 20.14 mV (-7.9 %) |
| 27 C | 1.08 V | 19.59 mV (-10.4 %) |
| 27 C | 1.32 V | 24.90 mV (+13.9 %) |

**Cause.** The trim step scales with the pair's I/gm (moderate inversion: n UT times a factor
that grows with the current; I/gm is 63 to 120 mV over the corners, noise bench), so a correction of 22 mV set at 27 C grows by about
0.18 %/K and by about 1 % for each 10 mV of supply. The threshold mismatch it cancels has no
such dependence, so a code frozen at power-up leaves a residual of about 2.3 mV after a
warm-up from 27 C to 85 C. Every calibrate and function run calibrates and measures at one
temperature and supply, so no row sees it.

**First estimate of the rule (superseded).** Keep the drift of a correction of up to
24 mV within 0.3 mV: recalibrate whenever the die temperature has moved by more than 7 K or
the supply by more than 12 mV since the last calibration. 0.3 mV / (24 mV x 0.18 %/K) = 7 K;
0.3 mV / (24 mV x 0.1 %/mV) = 12 mV. The estimate took a correction of 24 mV and the
relative drift at 27 C and 1.2 V; at the ends of the range (29 to 60 mV of correction) and
at slow_cold, where the drift per 10 mV of supply is 1.9 %, it does not hold. The rule is
now 4 K and 6 mV, from the drift of the frozen end codes measured at slow_cold, typ and
fast_hot (notes/recalibration-drift.md).
