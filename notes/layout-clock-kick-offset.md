# Drawn core: 5 mV of offset from the clock line

**Seen.** With the drawn core in the top (build/layout/top_change.patch applied to a copy,
`signoff sim signoff/shutcal.toml trim --corner slow_cold`, extracted core, no mismatch),
the trip point at code 64 was +4.7 mV, against +0.16 mV on the schematic in the same run
of the same bench. The same deck with the core's wiring capacitors removed gave +0.27 mV;
with only the coupling capacitors kept, +5.9 mV.

**Cause.** The clock ck ran on one Metal3 line at x = -2.0 um, from the precharge row down
through the pair to the tail and the bottom edge, 0.68 um from the xn line. It coupled
1.79 fF into xn and 0.14 fF into xp: the rising clock kicks xn up at the start of each
decision, so din falls faster. The same line coupled 0.97 fF into on and 0.03 fF into op.
A smaller asymmetry, the pair's tail track beside two din tracks and no dip track, gave
din 1.3 fF more coupling to the tail than dip; fixing it alone moved the offset by 0.2 mV.

**Fix.** ck runs on two Metal4 lines at -2.0 and +2.0 um, joined at both clock tracks; the
pair's drain tracks are ordered dip, din, tail, dip, din, with the tail two pitches from
its neighbours; the latch's op and on tracks each lie once beside a rail; ptail lies
between op and on. Extracted again, every coupling of dip, din, xp, xn, op and on matches
its mirror within 0.25 fF (ck into xn 0.38 fF, into xp 0.48 fF). Trip point at code 64 with
this extraction: -0.16 mV (bisection of the trim bench's deck at slow_cold, run by hand on
the extracted netlist, build/layout/diag/e).
