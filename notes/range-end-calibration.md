# Calibration near the ends of the trim range

**Bench.** `end_pos` and `end_neg` (benches/calibrate.py end_pos, end_neg): the
calibration of calibrate from a supply ramp with the logic acting, against a reference
vcmp - vcmn of +23 or -23 mV (1 mV inside the 24 mV range), then the trip point at the
pins in normal mode by bisection; residual_end_mv is its distance from the reference.
Rows range_end_pos and range_end_neg at slow_cold, where the range is narrowest.

**First run (failure).** `signoff sim signoff/shutcal.toml end_pos end_neg --corner
slow_cold`, schematic, first-circuit sizes with the trim array of one instance a finger,
nominal devices, 2026-12-25: the search ended on code 127 and code 0, with residuals of
-1.86 and +1.39 mV. T(127) is then about 21.1 mV and T(0) about -21.6 mV in steady
clocking, against the 27.0 and 27.4 mV that the trim bench's bisection read on the
first circuit. The search reaches the ends, but the range there is short of 24 mV.
Cause: the 0.4 um precharge leaves the node with more trim capacitance short of vdd at
the end of each reset phase, which cancels part of the trim (design review C1); the
fix is the sizing (precharge and trim unit) with the extraction allowance.
