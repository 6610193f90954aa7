# Runs on a stale drawn core

**Failure.** The history bench at slow_cold on four mismatch samples (`signoff sim
signoff/shutcal.toml history --corner slow_cold --samples 4 --out build/lead/hist_mm`,
commit 39417ec, 2026-12-26) read a nominal history term of -0.113 mV, against -0.020 mV in
the CI run of commit 70ca01c, and -0.098 to -0.145 mV on the samples.

**Cause.** signoff extracts the core from build/layout/shutcal_core.gds as it finds it. In
this checkout that file was last written on 2026-12-25 at 23:43 UTC, before commit 70ca01c
widened the precharge from 0.88 to 1.2 um in layout/shutcal_core.tcl; -0.113 mV is the figure
of the 0.88 um precharge (notes/trip-history.md). CI was not affected, because `make test`
draws the core before it runs signoff. Every `signoff sim` run made in this checkout between
that commit and 2026-12-26 04:55 UTC used the old core: the first model runs, the first
replay runs of calibrate at slow (build/lead/agree1, agree2), build/plots/trim,
build/plots/delay_curve and the figures of notes/model-parameters.md and
notes/model-trim-msb-fault.md.

**Fix.** `make sim`, `make demo` and `make crossings` now draw the core first (about a second).
The runs that the datasheet names were made again after `make layout`.
