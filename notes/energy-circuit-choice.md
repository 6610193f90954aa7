# Energy: the circuit kept, sizes and wiring changed

**Choice.** The energy row is met by sizes and by the drawing, with the double-tail topology
unchanged: a wider stage-1 tail, the trim unit re-sized for the range, the precharge and the
latch stage's devices re-sized by the sizer, and a wiring budget of 10 fF on each of dip and
din (notes/layout-wiring-budget.md). No block changes its topology, so no design review is
due.

The figures below are the levers measured on a copy, one at a time, on the schematic core
with 15 fF a node standing in for the wiring (typ energy, slow_cold range, slow delay). That
stand-in reads 24 fJ above the extracted core on energy, 0.12 ns fast on delay and within
0.2 mV on range.

| change | energy | range | delay |
|---|---|---|---|
| none | 355.4 fJ | ±29.3 mV | 1.306 ns |
| 8 fF a node, trim unit L 0.17 um | 314.1 | ±27.2 | 1.228 |
| stage-1 tail 2.84 um, trim unit L 0.17 um | 333.1 | ±26.2 | 1.191 |
| latch stage with PMOS inputs, no tail, stage-1 tail 2.84 um | 328.8 | ±28.6 | 1.467 |

The wiring and the tail together reach about 285 fJ extracted at 10 fF a node: each fF of
fixed capacitance on a node costs 4.5 to 4.9 fJ once the trim unit holds the range, and the
wider tail takes 12 fJ off the latch stage's crowbar at equal range while it shortens the
delay.

**Not taken: the PMOS-input latch stage.** It saves 11 fJ against the same tail and its raw
offset sigma was 3.36 mV over ten samples (8.41 mV for today's latch stage over its own ten),
but it decides only when dip and din have fallen to about 0.30 V at typ. Its delay at slow is
1.467 ns on the stand-in, about 1.59 ns extracted, over the 1.5 ns row with no room for the
rest of the macro. Its losing output rises to 0.56 V before the outputs part, which the
output latch would have to be shown to ignore at every corner. The stage-1 stop that it
would allow saves at most 39 to 69 fJ at typ and slowed the decision by 116 ps when tried
(notes/energy-attempts.md, attempt 4).

**What the raw sigma then sets.** With today's latch stage the raw offset at slow_cold and
1.08 V has a mean of +1.3 mV and a sigma of 5.97 mV over 30 extracted samples. At ±26 mV of
range 20 ppm of columns would lie beyond it, against 10 ppm. The sizer therefore holds
27.5 mV at slow_cold (6.4 ppm at that sigma) and a raw sigma of at most 6.5 mV over its eight
offset samples at typ. The share beyond the range is a row of its own at every corner, from
the model's raw offset distribution.
