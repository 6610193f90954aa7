# Sizer audit grid against the drawing grid

**Failure.** The sizer's audit (sizing/shutcal_size.py) clamps lengths and finger widths
to the 5 nm grid of the kit's KLayout DRC. Evaluation 19 of round 1 proposed a trim unit
of 0.175/0.195 um, a tail of 1.885 um and a precharge of 0.875 um. The kit's Magic
generator drew the unit as 0.18/0.20 um, and `signoff run signoff/core.toml` failed lvs
on every trim finger (W=0.175 L=0.195 in the schematic, W=0.18 L=0.2 in the layout).

**Fix.** The committed cells round the proposal to 10 nm (unit 0.18/0.20 um, tail
1.89 um, precharge 0.88 um, clock driver 1.06/2.42 um), and lvs passes. The audit itself
still uses 5 nm; its grid must become the 10 nm that the generator draws before the next
round.
