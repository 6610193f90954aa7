# Raw offset above its limit: the latch stage's input devices

Figure (schematic, mismatch models mos_tt_mismatch, typ 27 C, 1.08 V, code 64, trip by
13-step bisection, ngspice 45, seeds 1 to 30): raw offset sigma 8.5 mV with the first-cut
core and 8.6 mV with the resized core (same seeds), against the 8 mV limit and the 6 mV target.

Split by turning mismatch off on all but one group (mm_ok=0, seeds 1 to 20, so each about
+-16 %): input pair 4.6 mV, latch stage 3.7 mV, trim array 1.2 mV; SR latch, precharge and
tail under 0.05 mV. The latch stage is almost all the xm5/xm6 input devices (1.0/0.13 um,
15 mV pair sigma) over a stage-1 gain of about 4 at the moment they release op/on. The
root sum of the parts is 6.0 mV, below the 8.5 mV of the full run; that gap is not explained yet.

Attempts, all on the resized core (slow_cold delay, typ energy, latch-only sigma):
- xm5/xm6 1.5/0.3 um: latch 1.8 mV, but they hold op low until dip is lower: 1.64 ns, 309 fJ.
- 1.6/0.26 um: 1.63 ns, 310 fJ; with a 1.4 um stage-1 tail 1.46 ns, 288 fJ.
- 1.0/0.4 um: 1.48 ns, 281 fJ.
- 3.0/0.13 um ng=2: 1.56 ns, 318 fJ; with a 1.4 um tail 1.41 ns, 294 fJ.
- 0.6/0.13 um (faster release): total sigma 11.8 mV.
A larger device area only pays if the latch stage's PMOS side grows with it, keeping the same
release point; that costs crowbar energy. Raising the stage-1 gain (a lower I/gm) lowers the
trim range at slow_cold as much as the offset. The row stays open.
