# The trim-MSB fault leaves the model's yield at 100%

**Failure.** tests/faults/trim_msb_half.patch builds bit 6 of the trim array from 32 unit
fingers a side instead of 64, in cells/shutcal_trim.py, cells/shutcal_trim.spice and
layout/shutcal_core.tcl alike. In a copy of the tree with the patch applied, `make layout`
built the core, `signoff run signoff/core.toml --only drc,lvs` passed both, and the model
bench at slow (`signoff sim` of the model bench, `--corner slow`, with the calibrate bench's
cell list, on the working tree of commit 42de835 with the patch) printed yield_pct = 100.00
over 2000 draws, the same as without the fault. The fault does not fail the yield row.

**Cause.** The table gives the model's figures at slow (model, parameters simulated
on the extracted core of the copy):

| figure | without the fault | with it |
|---|---|---|
| w_6, range below code 64 | 33.66 mV | 20.92 mV |
| w_0 + ... + w_5, range above code 64 | 33.11 mV | 40.48 mV |
| V_trip(64), nominal devices | 0.05 mV | -10.13 mV |
| step at the 63/64 carry | 0.52 mV | -19.67 mV |
| raw offset sigma | 5.07 mV | 5.09 mV |
| yield over 2000 draws | 100.00% | 100.00% |

At code 64 dip carries the 32 fingers of bit 6 and din the 63 of bits 0 to 5, so the lost
fingers unbalance the two nodes and the trip point moves by -10.1 mV. Calibration must then
add +10.1 mV on average, which lies on the side whose range grew: the draws need +10.1 mV
with a sigma of 5.1 mV, against 40.5 mV of range above code 64 and 20.9 mV below, 6 sigma
from either end. The search still reaches a code within half a step, because codes 0 to 63
and 64 to 127 both cover the trip points near zero (the transfer is not monotonic at the
63/64 carry, but each half is). With the nominal offset left at zero and bit 6 alone halved
(an earlier set of the clean slow corner's parameters with w_6 = 16.5 mV), the model gave
100.00% over the bench's 2000 draws (99.95% with another seed) and 99.98% over 200 000: a
halved range below code 64 alone still lies more than 3 sigma of raw offset out.

**Where it is caught.** The figures that the fault moves are the model's range below code
64 (20.9 mV against the 24 mV of the trim range rows) and its largest step (19.7 mV against
the 1.5 mV of the trim step row). The trim bench was not run on the faulted copy. No row
holds the model bench's range or step, so the fault is not caught by any row that the model
bench serves. The yield row is not eased for it, and the design is not changed.

**Note on the core simulated.** The column without the fault came from this checkout's stale
build/layout/shutcal_core.gds, with the 0.88 um precharge of the core before commit 70ca01c
(notes/stale-layout-runs.md); the faulted copy drew its own core with `make layout`. The
model figures of the datasheet come from runs made after `make layout`.
