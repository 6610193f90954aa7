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
lengths and finger widths on 10 nm (a total width on ng times 10 nm); sizing/size_first.log was
written with the 5 nm audit.

## Legal sizes and the residual estimate of the sizer

This section holds the derivations that used to stand in comments of sizing/shutcal_size.py.

**Legal sizes.** The sizer keeps sg13_lv MOS sizes that the kit's Magic generator draws
(libs.tech/magic, ihp-sg13g2-fet.tcl: sg13g2::mos_check, sg13g2::mos_convert, and the defaults
lmin 0.13 and wmin 0.15 of sg13_lv_nmos and sg13_lv_pmos). The generator takes the SPICE w as
the total of nf fingers and draws w/nf a finger. It needs l >= 0.13 um, w/nf >= 0.15 um, and
nf and m whole and at least 1. It warns when the estimated extent, (w + 1 um) m + 1 um by
(l + 1 um) nf + 1 um, passes 30 um both ways (the 15 um tap spacing). With one finger and
m = 1 that is w and l above 28 um, which is the bound kept. The kit's DRC checks a 5 nm grid
(klayout rule_decks/geometry/3_1_offgrid.drc), but the generator rounds a finger width or
length up to 10 nm, as the failure above shows, so sizes go on 10 nm.

**Residual estimate.** The sizer estimates the residual from the residual budget of the
architecture. The search ends within half a step of zero, the calibration-to-normal mode term
has a budget of 0.3 mV (not simulated by the sizer), and noise can lose a vote near a code
boundary. A majority of five decisions, each with noise sigma_n, has a slope at p = 1/2 of
30/16 = 1.875 times that of one decision, so it acts as one decision with sigma_n / 1.875, and
a vote is lost out to about that distance. The estimate is therefore
residual = step_max / 2 + 0.3 mV + sigma_n / 1.875, with step_max and sigma_n taken at
fast_hot, where both are largest.
