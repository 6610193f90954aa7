# Residual after the allowed temperature and supply move

**Bench.** The calibrate bench at slow_cold (benches/calibrate.py, notes/calibrate-bench.md):
the calibration with the logic acting at the corner's temperature and supply, the code
frozen by the wrapper's override, the residual at the pins by bisection, then the trip
point again after each move that the recalibration rule allows and that stays in the
operating range (7 K, 12 mV, alone and together; `option temp` and the supplies changed in
the same session, so the sample's mismatch is kept). The row `recalibration_drift` holds
the worst magnitude over the moves at slow_cold on the residual row's 10 samples. Until
2026-12-25 this was a bench of its own (`drift`), which repeated the power-up calibration
of the same samples; it was folded into calibrate to save that run in CI
(notes/ci-time.md).

**First run.** `signoff sim signoff/shutcal.toml drift --corner slow_cold --samples 2`,
schematic, first circuit, 2026-12-25: codes 51 and 55, residual +0.06 and +0.41 mV before
the move, worst after a move 0.20 and 0.33 mV (+7 K and +12 mV). One sample takes about
160 s on one core.
