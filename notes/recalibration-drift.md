# Residual after the allowed temperature and supply move

**Bench.** `drift` (benches/calibrate.py drift, a command bench): the calibration of
calibrate with the logic acting at the corner's temperature and supply, the code frozen by
the wrapper's override, the residual at the pins by bisection, then the trip point again
after each move that the recalibration rule allows and that stays in the operating range
(7 K, 12 mV, alone and together; `option temp` and the supplies changed in the same
session, so the sample's mismatch is kept). The row `recalibration_drift` holds the worst
magnitude over the moves at slow_cold, 10 samples (fast_hot was dropped to keep CI
within its time: notes/ci-time.md).

**First run.** `signoff sim signoff/shutcal.toml drift --corner slow_cold --samples 2`,
schematic, first circuit, 2026-12-25: codes 51 and 55, residual +0.06 and +0.41 mV before
the move, worst after a move 0.20 and 0.33 mV (+7 K and +12 mV). One sample takes about
160 s on one core.
