# Planted fault: the trim-MSB patch against a re-sized unit

**Failure.** The CI run of commit f106a67 ended SIGNOFF FAIL on the fault check: the patch
tests/faults/trim_msb_half.patch no longer applied (two of its three hunks in
cells/shutcal_trim.spice failed). Every row and goal of that run passed.

**Cause.** The patch removes bit 6's unit instances line by line, and those lines carry the
unit's size. The energy round changed the unit from 0.18/0.20 um to 0.15/0.18 um, so the
context no longer matched. The other two patches had been remade with the redraw; this one was
not tried until CI.

**Fix.** The patch was made again from the generator (cells/shutcal_trim.py with bit 6 capped at
32 units, its netlist written again, and the layout's segment list), with its header unchanged
(commit ffed90a). On a clone with it applied: LVS of signoff/core.toml clean, and the model
bench at fast_hot gave model_trim_step 32.4 mV against 1.5 mV, so the fault is caught. The runs
of 6fe8375, a1f0395 and 9ca81cf caught all three faults. A patch whose context holds a size must
be tried whenever that size changes.
