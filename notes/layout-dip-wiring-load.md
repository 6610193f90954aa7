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
