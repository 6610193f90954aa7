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
