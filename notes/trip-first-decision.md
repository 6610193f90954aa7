# The first decision of a run is not the comparator of steady clocking

**Failure.** The calibrate bench at typ gave residuals of -0.84 to -2.48 mV on all ten
samples (five above 1.5 mV), all of one sign, while the search itself ran as designed
(sample 10: code 80, the votes at 80 were 1 0 1 1 1 and at 81 all 0). Schematic, ngspice 45.

**Cause.** To save time the bisection benches read the first decision of each short
transient. Two things make that decision differ from the comparator in steady clocking:
1. The operating point puts dip and din at vdd. In steady clocking they fall to 0 every
   cycle and the 2 ns precharge leaves them 2 to 3 mV short of vdd, more so on the larger
   capacitance (sample 10, code 80: dip 1.1971 V, din 1.1985 V at the edge). At code 127
   (typ, no mismatch) the first decision trips at 48.54 mV, the second at 47.26 mV and the
   sixth at 47.26 mV; at code 64 the three agree within 0.07 mV.
2. In the calibrate session the override steps 10 ps into each run (the d_cosim inputs
   must change to be heard), so the trim lines switch during the operating point's
   settling and kick dip down and din up by up to 20 mV; the 0.4 um precharge devices have
   not restored them by the first edge (sample 10, code 80 in calibration mode: first
   decision -2.98 mV, sixth -0.22 mV).

**Fix.** Every bisection reads the second decision of its run (tstop = tclk0 + tper +
2.3 ns): by then dip and din have been through one full discharge and precharge, and the
second decision agrees with the sixth within 0.04 mV. Each step costs 6.8 ns of transient
instead of 2.8 ns. The calibrate session brackets its codes 65 and 64-in-calibration
bisections within +-3 mV of V_trip(64) (7 steps) to pay for part of it.
