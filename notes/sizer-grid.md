# Sizer audit grid against the drawing grid

**Failure.** The sizer's audit (sizing/shutcal_size.py) clamps lengths and finger widths
to the 5 nm grid of the kit's KLayout DRC. Evaluation 19 of round 1 proposed a trim unit
of 0.175/0.195 um, a tail of 1.885 um and a precharge of 0.875 um. The kit's Magic
generator drew the unit as 0.18/0.20 um, and `signoff run signoff/core.toml` failed lvs
on every trim finger (W=0.175 L=0.195 in the schematic, W=0.18 L=0.2 in the layout).

**Cause.** The generator rounds a finger width or a length up to a multiple of 10 nm (as
if each half of the device, drawn about its centre, went on the 5 nm grid). Generated alone and extracted with
Magic's ext2spice: 0.175 x 0.195 um gave 0.18 x 0.20 um, 0.155 x 0.135 um gave 0.16 x 0.14
um, 0.885 x 0.3 um gave 0.89 x 0.3 um, 0.18 x 0.2 and 1.49 x 0.13 um came out unchanged.

**Fix.** The committed cells round the proposal to 10 nm (unit 0.18/0.20 um, tail
1.89 um, precharge 0.88 um, clock driver 1.06/2.42 um), and lvs passes. The audit now puts
lengths and finger widths on 10 nm (a total width on ng times 10 nm); sizing/size.log was
written with the 5 nm audit.
