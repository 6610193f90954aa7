# Sizer: the energy round

**Setting.** The sizer simulates each candidate's schematic with 10 fF to vss on each of dip
and din standing for the wiring (notes/layout-wiring-budget.md). At the committed sizes of
sizer round 1, evaluation 19 (sizing/size_first.log), that schematic read 336.67 fJ at typ
(sizing/size_wide.log, evaluation 1) and the core as redrawn, with 11.96 fF of extracted wiring
a node, 322.55 fJ (`signoff sim signoff/shutcal.toml energy --corner typ`, extracted core). The
schematic therefore reads 14.1 fJ above the drawn core, and its energy target of 299 fJ stands
for 285 fJ extracted. The delay target of 1.28 ns at slow stands for 1.4 ns extracted (the
15 fF stand-in read 0.12 ns fast).

**Wide search.** The first search (sizing/size_wide.log) covered the stage-1 tail, the trim
unit, the precharge and every device of the latch stage, 11 sizes, with energy at most 309 fJ
and unit weight. It was stopped after 20 evaluations. Its best point (evaluation 18) took
311.0 fJ at 28.2 mV of range at slow_cold. A linear fit over the 20 evaluations, in the units
of the sizes (um), reproduces energy, range, delay and sigma to 1.3 fJ, 0.24 mV, 0.033 ns and
0.19 mV rms:

| size | energy (fJ/um) | range at slow_cold (mV/um) | delay at slow (ns/um) | raw sigma (mV/um) |
|---|---|---|---|---|
| stage-1 tail W | -5.1 | +2.1 | -0.065 | +0.35 |
| precharge W | +7.7 | -0.57 | +0.086 | -0.52 |
| latch tail W | +11.5 | -0.39 | -0.013 | +0.14 |
| latch PMOS W | +10.5 | +0.23 | -0.080 | +0.11 |
| latch NMOS W | +22.8 | -2.3 | +0.10 | -1.7 |
| latch input W | +23.5 | -1.2 | +0.11 | -3.5 |
| trim unit W | +758 | +36 | +2.4 | +1.1 |
| trim unit L | +464 | +194 | -0.10 | +12.9 |

A millivolt of range costs 2.4 fJ through the unit's length and 21 fJ through its width, and
the wider stage-1 tail gives range and saves energy at once, as the lever table had shown. The
search had spent most of its evaluations at large latch-stage widths. The second search's box
lies in the direction of the fit: tail 3.0 to 3.6 um, unit W 0.15 to 0.17 um and L 0.15 to
0.20 um, precharge 0.8 to 1.1 um, and the latch stage's widths at the low end of the first box.

**Second search.** sizing/size.log, the box above, energy weighted three times against 299 fJ.
Its first eight evaluations (schematic with the allowance, one line each in the log):

| evaluation | energy | range at slow_cold | delay at slow | sigma (8 samples) | largest step | penalty |
|---|---|---|---|---|---|---|
| 1 | 318.4 fJ | +33.9 mV | 1.180 ns | 6.80 mV | 1.231 mV | 0.268 |
| 2 | 283.9 | +23.6 | 1.208 | 5.86 | 0.841 | 0.267 |
| 3 | 298.7 | +34.2 | 1.193 | 6.88 | 1.280 | 0.125 |
| 4 | 281.6 | +27.5 | 1.207 | 6.18 | 0.997 | 0.001 |
| 5 | 300.8 | +26.3 | 1.183 | 5.78 | 0.958 | 0.086 |
| 6 | 293.9 | +31.7 | 1.151 | 6.34 | 1.183 | 0 |
| 7 | 294.0 | +28.4 | 1.149 | 6.94 | 1.036 | 0.068 |
| 8 | 311.9 | +31.9 | 1.256 | 5.52 | 1.163 | 0.130 |

Evaluation 6 met every target. No later point can score below zero, so the search was
stopped there and the confirming run made at evaluation 6 (sizing/confirm.log, 30 offset
samples). Its sizes: stage-1 tail 3.52 um, precharge 0.8 um, latch tail 1.14 um, latch PMOS
1.31 um, latch NMOS 0.56 um, latch inputs 1.15 um (lengths as before), trim unit 0.15/0.19 um.

**On the drawn core.** With these sizes drawn (`make layout`, `signoff run signoff/core.toml`
SIGNOFF PASS, 11.87 fF of extracted wiring on dip and 11.83 fF on din), `signoff sim
signoff/shutcal.toml BENCH --corner X -j 1` on the extracted core gave 287.24 fJ at typ, a
range of +29.41/-29.88 mV at slow_cold and a largest step of 1.142 mV at fast_hot, 1.343 ns
at slow and a history term of 0.012 mV at slow_cold. The schematic's offset to the drawn core
had fallen from 14.1 to 6.7 fJ with the sizes, and the range was 1.9 mV above the target that
the sizer held. The unit's length was then taken from 0.19 to 0.18 um, the lever that costs
least energy for its range (2.4 fJ a mV): 283.0 fJ and +27.28/-27.76 mV at slow_cold on the
extracted core (the same benches on a copy). That is the committed unit.
