# Layout budget: wiring on dip and din

**Budget.** At most 10 fF of extracted wiring on each of dip and din (C-only extraction of
the drawn core, every capacitor that touches the node, to any net). The sizer carries the
same 10 fF to vss on each node as its allowance (sizing/search.toml), so a drawn core within
the budget meets the sizer's energy target with the stand-in's offset to spare.

**Where it comes from.** Each fF of fixed capacitance on a node costs 4.5 to 4.9 fJ at typ
once the trim unit is re-sized to hold the range at slow_cold, because the range fixes the
ratio of switched to total capacitance. On the schematic with 15 fF a node standing in for
the wiring, the stage-1 tail at 2.84 um and the trim unit at L 0.17 um gave 333.1 fJ at
±26.2 mV; 8 fF a node with the same trim unit gave 314.1 fJ at ±27.2 mV. The stand-in reads
24 fJ above the extracted core. With both levers at 10 fF a node:

    333.1 - 5 x 4.9 - 24 = 284.6 fJ extracted

against the project's aim of 285 fJ and the row's 300 fJ.

**Split.** The first redrawn core carried 14.95 fF on dip (notes/layout-dip-wiring-load.md):

| part | drawn | budget |
|---|---|---|
| trim array: poly rows, row ends, gate line, bar | 7.85 fF | 7.0 fF |
| below the array: Metal3 line to the pair, pair drain tracks, precharge drain, latch input | 7.09 fF | 3.0 fF |
| total | 14.95 fF | 10.0 fF |

The part below the array couples mostly to the tail (2.09 fF), to din (1.57 fF) and to the
far input (1.37 fF). It is the part that a shorter and wider-spaced route can cut. The array's
part follows the unit count and the unit's poly, and moves little with the unit's size.

**Result (2026-12-27).** The redraw below the array and the array's jogs (notes/layout-dip-wiring-load.md,
its two newest sections) took the wiring from 14.95 to 11.96 fF on dip at the old unit, and the
energy round's unit (0.15/0.18 um) to 11.71 fF on dip and 11.67 fF on din (`signoff run
signoff/core.toml`, extracted, commit 0dcd0eb). The part below the array came to 4.4 fF against
3.0, and the array's part did not move with any lever tried. The budget is missed by 1.7 fF a
node and stays on signoff/pending. The energy row and the 285 fJ aim are met without it
(notes/sizing-energy-round.md).
