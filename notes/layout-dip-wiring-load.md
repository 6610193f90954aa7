# Drawn core: wiring load on dip and din

**Seen.** The first drawn core (`make layout`, `signoff extract signoff/core.toml`, C-only
extraction by Magic) carried 37.2 fF of wiring on dip and 38.5 fF on din, against the 5 fF
that cells/shutcal.spice estimates for each (c_wdip, c_wdin). Of dip's load, 20.8 fF went
to the trim drive lines tb0 to tb6 (10.7 fF to tb6 alone, 0.17 fF a unit finger), 8.7 fF to
vss and 3.0 fF to din.

**Cause.** Each trim column ran its gate line (dip) on Metal1 at 0.21 um from its drive line
over the whole column; Magic's Metal1 sidewall coupling at that space is about 0.19 fF/um,
0.12 fF for each 0.62 um unit pitch. The gate lines of the innermost columns of the two
halves faced each other 0.6 um apart along the axis, which gave most of the dip-din coupling.
Four gate lines a side, 23 um each, made most of the load to vss.

**Fix (partial).** The two columns of a pair face each other and share one gate line, and the unit's
gate contact is drawn 0.25 um further from its channel (the generator's gate_to_polycont,
0.47 um): the gate line lies 0.46 um from the drive lines, there are two gate lines a side,
and the drive lines, not the gate lines, face the axis. Extracted again (`signoff extract
signoff/core.toml`): 22.6 fF on dip and 22.7 fF on din (dip to tb6 3.4 fF, to vss 8.4 fF,
to din 1.8 fF), with the track changes of notes: layout-clock-kick-offset. The width is
unchanged (9.8 um).

**Effect on the trim range.** The trim bench's bisection at codes 0, 64 and 127 (slow_cold,
no mismatch), run by hand on the deck that `signoff sim signoff/shutcal.toml trim` writes
with build/layout/top_change.patch applied, the core's extracted netlist edited per case
(build/layout/diag). The first extraction is the one before the clock fix; the edited cases
remove or move capacitors only.

| core netlist | range below 64 | range above 64 |
|---|---|---|
| schematic, 5 fF estimate on dip and din (the signoff sim run itself) | 21.75 mV | 21.46 mV |
| extracted, wiring capacitors removed (first extraction) | 29.30 mV | 28.75 mV |
| extracted, capacitors to vss and vdd only (first extraction) | 20.0 mV | 19.7 mV |
| extracted, all wiring (after the clock fix of notes: layout-clock-kick-offset) | 10.0 mV | 9.9 mV |

Moving dip's and din's couplings to the drive lines, or to the nets that swing, onto vss
changed the range by under 0.5 mV; removing the tail's or the clock's capacitors, by under
1 mV. The loss follows the total wiring on the two nodes: the drop between the second and third
rows puts the device capacitance of each node near 19 fF, against 22.6 fF of wiring. The
range row (at least 24 mV) is then missed by more than half on the extracted core; this is
a finding for the sizing of the trim unit and the core, not met by the layout alone.

**Open.** A longer gate contact raises the poly load about as much as it lowers the
coupling; drive lines on Metal2 (with Metal4 jogs) and gate lines on Metal3 would save an
estimated 3 to 4 fF a node. Larger units (the trim writer's --length option) would raise the
switched capacitance against the wiring; not tried. The rows that the specification calls
extracted (signoff/pending: extracted_delay_1mv, extracted_energy) were not run.

**With the committed sizes (sizer round 1, evaluation 19).** The benches now simulate the
drawn core from its extraction (signoff/shutcal.toml's layout key for shutcal_core; the
top instantiates shutcal_core and drops the 5 fF estimates on dip and din). The extraction
carries 23.2 fF of wiring on dip and 23.3 fF on din. First runs on a worktree of commit
60bfd54 with that change (NOR output latch), 2026-12-25, `signoff sim signoff/shutcal.toml
BENCH --corner X`: trim range at slow_cold 25.71 mV above and 26.22 mV below code 64,
largest step 0.71 mV; delay_1mv 1.490 ns at slow and 1.447 ns at slow_cold (1.233 ns on the
schematic); energy 361.7 fJ at typ (317.3 fJ on the schematic). The range row is met on
the extracted core with the precharge and tail sizes of the sizer; the wiring's cost now
falls on energy (signoff/pending) and on the delay margin.

**Where the 23.3 fF came from (2026-12-26).** A copy of the layout script with diagnostic cuts
(each unit's poly contact erased and repainted, the via1/via2 at the bar and at each jog
removed) makes each feature its own net, so its couplings can be summed from the extraction
(`signoff extract signoff/core.toml`; the pieces add back to 23.32 fF on dip). None of these
variants is LVS clean; they only split the load.

| feature (dip side) | fF on dip |
|---|---|
| unit poly beyond the channel, with its tail and contact head, 128 units | 8.73 (6.80 to vss, 1.25 to the drive lines) |
| of which the 0.18 um end caps alone (units drawn without a gate contact) | 5.61 |
| Metal1 gate lines, 4 x 24 um, with the units' Metal1 pads | 7.28 (5.93 to the drive lines) |
| Metal2 bar below the array, jogs and trunks as partners | 0.86 |
| below the array: Metal3 line to the pair, pair drain tracks, precharge drain, latch input | 7.08 (2.09 to the tail, 1.57 to din, 1.37 to xn) |

The gate contact's distance from the channel (unit_reach) was not the lever: 0.22 um gave
29.9 fF, 0.35 um 24.5 fF, 0.47 um (the drawn one) 23.3 fF and 0.70 um 23.5 fF, with the core
then wider than 10 um.

**Redraw of the array (2026-12-26).** Eight columns a side at 0.51 um, the minimum space between
the units' contact diffusions. There the end caps of neighbouring gates meet, so each row of
units is one poly line with one gate contact at its outer end, and one Metal1 gate line a side at
4.72 um joins the rows' contacts and drops to the bar; no gate line runs inside the array. Each
unit is still its own device (W 0.18 um, L 0.20 um, the count of each bit unchanged), drawn by
the generator without a gate contact, so cells/ and LVS are unchanged. Bit 4 starts one row down
and the small bits two, so each Metal2 jog has a contact row of its own; 22 rows instead of 37,
and the trunks of bits 4, 5 and cal moved (3.49, 3.05 and 2.45 um). Width 9.8 um as before,
area 833.6 um^2 against 927.7.

On a copy of the tree at commit 8ff71ad with this script: `signoff run signoff/core.toml` SIGNOFF
PASS (DRC, LVS, extraction, width, rule check, the planted layout fault caught); wiring 14.95 fF
on dip and 14.92 fF on din; energy at typ 331.0 fJ against 361.2 fJ; trim range at slow_cold
+29.26 / -29.70 mV against +25.85 / -26.37; largest step at fast_hot 1.033 mV against 0.906 (the
range is larger, so the steps are). Of the 14.95 fF: poly rows 4.66, row ends and contact heads
about 1.1, the gate line 1.66, the bar 0.43, and below the array 7.09 fF, which this redraw did
not touch. Poly resistance is not in the C-only extraction; a row is about 20 squares (about
140 Ohm) of silicided poly.

Tried and dropped: the gate line on Metal2 (15.20 fF; fails Metal1 minimum area at the contacts);
the columns of one bit merged at 0.39 um with one drive line a bit (14.57 fF; fails the minimum
enclosed area of the holes in active and Metal1 minimum area); the rows joined by a vertical
poly spine with one contact at the bottom and no Metal1 gate line (13.85 fF, 326.9 fJ, DRC and
LVS clean, but about 0.5 kOhm of spine that the C-only extraction does not see).

**Redraw below the array (2026-12-27).** The lines, the precharge, the latch inputs and the
pair's drain wiring were redrawn; the trim array is as before except for a shorter bar.

- dip and din run on Metal3 at the core's edges (x = -3.9 and +3.9 um), from the bar down to
  the pair only; the bar is 0.8 um long instead of 4.1 um. The far input's line lies 2.6 um
  from each, the tail's and the other node's 3.9 um and more.
- The precharge devices stand at the edges with their drains under the lines.
- The latch inputs xm5 and xm6 sit between the precharge row and the pair, their gates 0.65 um
  inside the lines, drawn with the gate contact on top so that op and on leave the drains
  downwards. The latch stage is mirrored (its left half drives on), so op and on run down at
  x = -2.6 and +2.6 um beside their own inputs without crossing.
- The pair's drains join on two Metal2 tracks over each row, 0.3 um either side of the row's
  centre, dip outer in row 1 and inner in row 2, so the tracks map onto each other under the
  pair's point symmetry. No drain riser leaves a row. The tails join on a Metal1 bar between
  the rows, which stand 0.58 um apart in active (the poly end caps), and leave by a stack on
  the axis. The track order of notes: layout-clock-kick-offset no longer applies.

Every coupling of dip, din, xp, xn, op and on matches its mirror within 0.2 fF (ck into xp
0.36 fF, into xn 0.34 fF). Area 818.6 um^2 against 833.6, width 9.8 um.

On this tree, `make layout` and `signoff run signoff/core.toml` end SIGNOFF PASS (drc, lvs,
pex, spec with the rule check, the planted layout fault caught). The extracted wiring is
11.96 fF on dip and 11.92 fF on din, against the budget of 10 fF (notes: layout-wiring-budget).
The split by part below comes from a copy of the script with dip's via2 landings and the
via1s of its drain tracks cut (the method of the section above); the cut pieces couple to
each other, so the part below the array is given as the whole less the array.

| part of dip | before | now | budget |
|---|---|---|---|
| trim array: poly rows, row ends, gate line, bar | 7.85 fF | 7.58 fF | 7.0 fF |
| edge line, bar to pair | | 1.12 fF | |
| precharge drain pad | | 0.33 fF | |
| latch input gate and its stub | | 0.36 fF | |
| pair drain tracks, two rows | | 2.17 fF | |
| pair drain contacts (the generator's Metal1, four) | | 1.07 fF | |
| below the array (whole less array) | 7.09 fF | 4.38 fF | 3.0 fF |
| total (extracted netlist) | 14.95 fF | 11.96 fF | 10.0 fF |

The same extraction by partner net (every capacitor on dip, summed):

| partner of dip | before | now |
|---|---|---|
| vss | 6.02 fF | 6.21 fF |
| trim drive lines tb0 to tb6 | 2.19 fF | 2.18 fF |
| tail | 2.09 fF | 1.15 fF |
| din | 1.67 fF | 0.91 fF |
| vdd | 0.60 fF | 0.50 fF |
| xn | 1.37 fF | 0.27 fF |
| xp | 0.26 fF | 0.25 fF |
| op | 0.06 fF | 0.27 fF |
| on | 0.45 fF | 0.01 fF |
| ck | 0.21 fF | 0.17 fF |

On din the figures mirror these within 0.2 fF (vss 6.01 fF; the supply stacks of the vss
strap stand on dip's side).

The effect, on the extracted core (the top's other blocks on their schematics):

| bench | command | before | now |
|---|---|---|---|
| energy at typ | `signoff sim signoff/shutcal.toml energy --corner typ -j 1 --out build/redraw/energy` | 331.0 fJ | 322.55 fJ |
| trim range at slow_cold | `signoff sim signoff/shutcal.toml trim --corner slow_cold -j 2 --out build/redraw/trim` | +29.26 / -29.70 mV | +30.07 / -30.54 mV |
| largest trim step at slow_cold | same run | | 0.539 mV |
| history at slow_cold | `signoff sim signoff/shutcal.toml history --corner slow_cold -j 1 --out build/redraw/history` | | 0.0039 mV |

The budget is not met. The steps, each extracted the same way (dip):

| step | dip |
|---|---|
| main's core | 14.95 fF |
| lines, precharge and latch input gate stubs at the edges (x = ±4.1 um) | 13.85 fF |
| drains on tracks over the rows, tails on a Metal1 bar, rows 0.58 um apart | 12.81 fF |
| drain tracks 0.3 um from the row centre instead of 0.24 um | 12.55 fF |
| lines at ±3.9 um (±3.7 um gave the same) | 12.43 fF |
| latch inputs below the array, latch stage mirrored | 11.96 fF |

Tried and dropped: the edge line on Metal4 (the line alone 2.0 fF against 1.7 fF on Metal3;
it lies nearer the Metal5 strap); the latch input with its gate contact below the device,
which ran the op line past the gate riser and put 0.55 fF between dip and op.

What is left: the array's 7.6 fF follows the unit count, the column pitch and the unit's
length (poly over field, 5.1 fF to vss, and 2.2 fF to the drive lines that cross the rows).
Of the pair's 3.2 fF, 1.07 fF lies in the generator's drain contacts beside the tail
contacts (0.20 fF each), and the tracks cross the tail contacts and run 0.4 um from the
other node's track for 2.6 um over each row. The levers not tried are the array's gate line
(1.7 fF in main's split) and its drive-line crossings.

Sizes of the sizer round, drawn by the same script with the size table edited (checked for
DRC and the rule check only, since cells/ differs): tail 3.6 um, precharge 0.8 and 1.6 um,
latch devices w 2.0 um and l 0.25 um, trim unit W 0.22 um at L 0.22 um and W 0.15 um at
L 0.20 um raise no finding outside the array's jogs below, the rows only growing taller. A trim unit L below 0.20 um (0.13 and 0.16 um tried)
fails M2.b at the array's top jogs (x = ±3.27 um), with main's script as well; the jogs need
rework for it.

**Trim units below L 0.20 um, and the array's levers (2026-12-27).** The array's jogs are now
0.3 um wide, a short one running on outwards for Metal2's area (notes: layout-trim-jog-spacing),
and din's label lies on its line (notes: layout-din-label). Each unit size of the sizer's box
was drawn on a copy of the tree with the script's size table and `python3 cells/shutcal_trim.py
--length L --width W` set to match, and checked with `signoff run signoff/core.toml --only
drc,lvs,pex,spec,faults`. Every size below passed DRC, LVS, the width (9.8 um), the rule check
and the planted layout fault; the wiring is extracted.

| unit L | dip at W 0.15 um | dip at W 0.18 um | dip at W 0.22 um | area |
|---|---|---|---|---|
| 0.13 um | 10.99 fF | 10.83 fF | 10.65 fF | 803.5 um^2 |
| 0.15 um | 11.31 fF | 11.15 fF | 10.97 fF | 807.8 um^2 |
| 0.17 um | 11.63 fF | 11.48 fF | 11.30 fF | 812.1 um^2 |
| 0.20 um | 12.11 fF | 11.96 fF | 11.78 fF | 818.6 um^2 |
| 0.22 um | 12.43 fF | 12.28 fF | 12.10 fF | 822.9 um^2 |

din reads 0.03 to 0.04 fF below dip in every case. The wiring falls by about 0.16 fF for each
10 nm off the unit's length (the rows move closer, and the gate line and the drive lines get
shorter) and by about 0.045 fF for each 10 nm on its width (less poly over field between the
columns, whose pitch is fixed).

The array's own levers were tried on the committed sizes, each on a copy of the script,
extracted by `signoff run signoff/core.toml --only drc,lvs,pex,spec,faults`; none was kept.

| attempt | dip | din | checks |
|---|---|---|---|
| committed core | 11.96 fF | 11.92 fF | clean |
| drive lines on Metal2 over the gates, Metal1 kept where another bit's jog crosses a contact | 12.10 fF | 12.06 fF | M2.c1 (via ends) |
| the same in the outer column only (bits 0 to 3 and cal, beside the gate line) | 12.03 fF | 11.99 fF | M2.c1 |
| gate line on Metal2, a via at each row's contact | 12.30 fF | 12.27 fF | clean |
| gate line at ±4.62 um (0.10 um nearer the array) | 12.03 fF | 12.00 fF | clean |
| gate line at ±4.55 um | 12.18 fF | 12.15 fF | clean |
| gate line at ±4.45 um | 12.76 fF | 12.74 fF | clean |
| array 0.08 um nearer the axis (innermost column at 0.42 um) | 11.99 fF | 11.95 fF | clean |
| array 0.14 um nearer the axis | 12.09 fF | 12.05 fF | M2.d |
| poly across empty slots and out to the contact at 0.13 um wide | 11.95 fF | 11.92 fF | clean |

The drive lines on Metal2 need a Metal1 pad of 0.09 um2 at each contact beside the rows, and
came out 0.14 fF worse than the Metal1 lines. On Metal2 the gate line gains 0.41 fF to vss
with its via pads and loses 0.09 fF to the drive lines. Nearer the array it gains more from the
outer column's drive line than the shorter rows save. A narrower gate line is not possible:
it is at Metal1's minimum width (0.16 um). Drive lines on Metal3 would need a Metal2 pad of
0.144 um2 at each contact, which does not fit the column pitch of 0.51 um; not drawn.

Diagnostic copies, not LVS clean, split the array's share further (dip, extracted): without the
Metal1 drive lines 11.00 fF; without the Metal3 drive lines over the array 11.87 fF; without
the Metal5 straps over the array 11.88 fF. The gate line alone (its row contacts cut, the line
labelled) carries 1.88 fF: 0.75 fF to vss, 0.73 fF to the outer column's drive lines (tb3
0.36, tb2 0.19, tb1 0.11, tb0 0.07 fF), 0.06 fF to vdd and about 0.3 fF to the cut rows and
the rest of dip.

With the committed sizes, `signoff run signoff/core.toml --out build/array/core` ends SIGNOFF
PASS, and the extracted wiring is as in the section above: 11.96 fF on dip and 11.92 fF on din
against the budget of 10 fF; the split of the section above (array 7.58 fF, below the array
4.38 fF) stands, the array being unchanged at these sizes but for its short jogs. By partner, dip: vss
6.21, the drive lines tb0 to tb6 2.18, tail 1.15, din 0.91, vdd 0.50, xn 0.27, op 0.27, xp 0.25,
ck 0.17 fF. On the extracted core:

| bench | command | result |
|---|---|---|
| energy at typ | `signoff sim signoff/shutcal.toml energy --corner typ -j 1 --out build/array/energy` | 322.54 fJ |
| trim range at slow_cold | `signoff sim signoff/shutcal.toml trim --corner slow_cold -j 2 --out build/array/trim` | +30.07 / -30.54 mV |
| largest trim step at slow_cold | same run | 0.539 mV |

In a row of cores at the column pitch each node couples about 5.1 fF more to its neighbour's
gate line (notes: layout-column-abutment); that is the larger lever on the array's load now.
