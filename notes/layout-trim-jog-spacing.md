# Trim array: Metal2 space of the top jogs with short units

**Seen.** With the trim unit's length below 0.17 um (0.13, 0.15 and 0.16 um tried, at W 0.15,
0.18 and 0.22 um), `signoff run signoff/core.toml` failed M2.b (0.21 um) at x = ±3.27 um near
the array's top. LVS, the extraction and the rule check passed.

**Cause.** A jog shorter than 0.4 um was drawn 0.4 um wide to reach Metal2's minimum area. The
jog of bit 5 in row 0 (x = ±3.05 um) and that of bit 4 in row 1 (x = ±3.56 to ±3.49 um) were
both widened, and their corners stood 0.04 um apart in x and one unit pitch less 0.4 um in y.
The unit pitch is the unit's length plus 0.44 um, so the gap fell below 0.21 um under
L 0.17 um (0.20 um at L 0.16 um).

**Fix.** Every jog is 0.3 um wide, and a short one runs on outwards, away from its M3 line,
until it is 0.5 um long (0.15 um2). Between jogs of neighbouring rows there is then one unit
pitch less 0.3 um, at least 0.27 um over the sizer's box. The layout-trim-wiring fault patch
was remade on the new lines.
