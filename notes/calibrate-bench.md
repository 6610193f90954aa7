# How the calibrate bench runs one sample

benches/calibrate.py is a command bench, run once per corner and sample with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED
set. It exits non-zero when a simulation or a measurement fails.

1. The noise deck (benches/noise.sp) at the corner gives sigma_n, the input-referred
   noise estimate from .noise. It is its own ngspice run, since the noise does not depend
   on the sample's mismatch to first order.
2. One ngspice session on benches/calibrate_session.sp for the sample, with xtrtol=7 and
   reltol 1e-4 at slow and in the end modes, 1e-3 elsewhere (notes/ci-time.md):
   1. At slow only (the corner of the model agreement row), with the wrapper's override,
      V_trip(64) at the pins in normal mode (raw_offset_mv), V_trip(65) (the half step,
      bit 0 alone) and V_trip(64) in calibration mode with the input on vcmp - vcmn.
      mode_term_mv = V_trip_cal(64) - (V_trip(64) - half step) is the part of the mode
      difference that is not the designed -1/2 step.
      Then the trip points of the half of the trim transfer that the model's replay needs
      (notes/model-replay.md): above 64 when the calibration-mode trip lies below the
      median of bit 6's vote noises, else 63 and below; both within 0.05 mV of it.
   2. From a supply ramp (latches and logic as ngspice finds them) reset is released after
      edge 3, 5.4 ns after the supply is up, and the logic calibrates with the transistors
      deciding, while a seeded PWL of sigma_n drives vcmp - vcmn, one value a period,
      changing in the reset phase. The run stops one cycle after the edge that raises
      ready.
   3. The code that the logic found is frozen by the override, and the residual is found
      at the pins in normal mode by bisection to 0.04 mV, in one transient
      (benches/trip_run.ctl). The code on the trim lines at the end of that transient is
      read back; a code other than the one found fails the sample.
   4. At slow_cold only (the corner of the recalibration_drift row), the trip point again
      after each move of temperature and supply that the recalibration rule allows
      (notes/recalibration-drift.md), bisected within 2 mV of the trip before the move.

It prints residual_mv (magnitude), residual_signed_mv, ready_cycles, code,
votes_disagreed and sigma_n_mv; raw_offset_mv, half_step_mv and mode_term_mv at slow;
residual_drift_mv at slow_cold.

The modes `end_pos` and `end_neg` first find the trip point of code 127 or 0 under the
override in a short run of their own, skip step 2.1, calibrate against a reference 1 mV
inside that trip point and print the residual against it. At typ they also apply the two
moves of the recalibration rule that take temperature and supply the same way, in place of
step 2.4 (notes/range-end-calibration.md, notes/recalibration-drift.md).
