# Trim DNL at the carries: a mismatch draw shared over m copies

**Failure.** With mismatch (mos_tt_mismatch, typ, 1.2 V, schematic, ngspice 45), the step
between codes 63 and 64, by bisection of the trip point at both codes, came out at
2.34, 0.73, 1.45, 1.10, -0.09 and 0.82 mV for seeds 1 to 6, against 0.69 mV without mismatch.
The calibrate bench's first sample ended on code 63 with a residual of -1.70 mV: with the
-1/2-step shift the search keeps the code below a large carry step.

**Cause.** Runs of seeds 1 and 3 with one mismatch parameter left on (copies of the kit's
mismatch section with the others set to 0): threshold mismatch alone gave steps of 0.68 and
0.60 mV, width mismatch alone -1.01 and -0.54 mV. The kit's mismatch section draws the width
as agauss(w, 4 nm) and the length as agauss(l, 2 nm) for each instance, not scaled by m or
area (only the threshold is scaled, by 1/sqrt(m W L)). The trim array's first cut built the
MSB as one instance with m = 64: all 64 fingers shared one 4 nm width error on 0.15 um, 2.7%
of the bit's capacitance, about 1.7 units; 64 fingers drawn as silicon draws them have
independent edges and give 2.7%/8.

**Fix.** Each bit of n fingers is k instances of a fingers (ng = a) and a copies (m = a),
n = k a^2 (bit 6: 4 x (ng 4, m 4); bit 5: 2 x; bit 4: 1 x; bit 3: 2 x (ng 2, m 2); ...). The
kit then applies one width error to a fingers' total width and shares it over a copies,
which gives the width error of n independent fingers; the length error is still shared by
a^2 fingers, so the model stays pessimistic there. 28 capacitor instances instead of 14
(256 single fingers, the exact model, ran 3.3 times slower in the offset bench). Steps
63/64 after the fix: 0.46 and 0.88 mV for seeds 1 and 3 (nominal 0.59 mV); with 256
single instances 0.95 and 0.54 mV (nominal 0.65 mV). Schematic, typ, 1.2 V, ngspice 45.
The residual over the calibrate bench's samples and corners is in the README's table.
