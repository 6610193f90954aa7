# How the calibrate bench runs one sample

benches/calibrate.py is a command bench, run once per corner and sample with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_SEED
set. It exits non-zero when a simulation or a measurement fails.

1. The noise deck (benches/noise.sp) at the corner gives sigma_n, the input-referred
   noise estimate from .noise. It is its own ngspice run, since the noise does not depend
   on the sample's mismatch to first order.
2. One ngspice session on benches/calibrate_session.sp for the sample:
   1. With the wrapper's override, V_trip(64) at the pins in normal mode (raw_offset_mv),
      V_trip(65) (the half step, bit 0 alone) and V_trip(64) in calibration mode with the
      input on vcmp - vcmn. mode_term_mv = V_trip_cal(64) - (V_trip(64) - half step) is
      the part of the mode difference that is not the designed -1/2 step.
   2. From a supply ramp (latches and logic as ngspice finds them) reset is released and
      the logic calibrates with the transistors deciding, while a seeded PWL of sigma_n
      drives vcmp - vcmn, one value a period, changing in the reset phase. The run stops
      at the edge that raises ready.
   3. The code that the logic found is frozen by the override, and the residual is found
      at the pins in normal mode by bisection to 0.04 mV.

It prints residual_mv (magnitude), residual_signed_mv, ready_cycles, code,
votes_disagreed, raw_offset_mv, mode_term_mv and sigma_n_mv.

The modes `drift`, `end_pos` and `end_neg` skip step 2.1. `drift` adds the moves of
temperature and supply after step 2.3 (notes/recalibration-drift.md); `end_pos` and
`end_neg` calibrate against a reference of +23 or -23 mV and print the residual against
it (notes/range-end-calibration.md).
