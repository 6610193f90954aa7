# Energy per decision against the drawn integration nodes

The energy row (at most 300 fJ at typ, extracted core) has no room for the wiring on
dip and din. With the trim array netlisted one instance a finger, each node carries
about 64 fF at typ, and the input stage alone takes 185 fJ of the 310 fJ below. Split
measured by a copy of the energy bench with one supply ammeter a block (schematic, typ,
code 64, +-1 mV about V_trip, 10 fF of allowance a node, precharge 1.0 um, the levers
of attempt 2, 2026-12-25): clock driver 45.4 fJ, input stage 185.4, latch stage 66.6,
SR latch 12.4, switches and trim drivers under 0.1.

**Attempt 1: sizer round 1.** `make size` (sizing/size_first.log, 20 evaluations with 10 fF
of allowance a node). The lowest energy that keeps the range at slow_cold at least
26 mV was 347.8 fJ (evaluation 19, whose sizes are the committed ones); the lowest
energy of any point was 316.1 fJ, with a range of 21.7 mV. Energy and range bind each
other: about 5 fJ for each mV of range at slow_cold.

**Attempt 2: latch crowbar and clock driver by hand.** On the first circuit's trim
array (shared-draw instances) with 10 fF of allowance and a 1.0 um precharge: latch
tail 2.0 to 1.0 um took 321.0 fJ to 297.7; the clock driver's third stage pull-down
0.3/0.13 to 0.15/0.25 um (ckb later) to 303.0; its second stage halved to 313.6; tail and
third stage together 291.1 fJ. The same levers with the per-finger array: 309.8 fJ.
(`signoff sim` of a copy of the cells, energy bench at typ.)

**Attempt 3: dynamic-bias tail.** The stage-1 tail's source on a capacitor reset in
the precharge phase, so that dip and din stop falling (Bindra et al., "A 1.2-V Dynamic
Bias Latch-Type Comparator in 65-nm CMOS With 0.4-mV Input Noise", IEEE JSSC 2018), on
the levers of attempt 2 with the per-finger array, ideal tail capacitor: 329.1 fJ with
300 fF and 300.3 fJ with 450 fF, against 309.8 fJ without. The latch stage's input
devices (xm5/xm6) stay on while dip and din stop above their threshold and pull against
the regenerated output, which eats the saving. An exploration only, not built and not
reviewed.

**Attempt 4: stop stage 1 once the latch stage has decided (exploration).** The plan in
notes/plan-stage1-stop.md, tried on a copy of the energy deck at typ (schematic, committed
sizes, 5 fF estimate a node, build/lead/stop, 2026-12-25): node nd precharged by a
0.3/0.13 um PMOS on ck and pulled low by two 0.5/0.13 um NMOS on op and on, and an NMOS of
width W on nd in series under the clocked tail. W = 2 um gave 298.8 fJ against 317.3 fJ
without; W = 1 um 304.2 fJ; W = 4 um 309.0 fJ. With W = 2 um dip and din stop at 0.375 V
instead of 0 V, nd falls 100 ps after the decision, and the decision comes 116 ps later
than without (0.82 against 0.70 ns after the clk edge), because the series device lowers
the tail current. The supply energy of the reset phase falls by only 25 fJ, not the 57 fJ
that 2 C vdd dV gives for 64 fF: most of each node's capacitance is the trim units' gate
capacitance, which is in inversion only above about 0.4 V, so little of the node's charge
lies below the stop. The stop saves more on the wiring, which is linear (about 0.45 fJ a fF
of node capacitance). Not built: the design review of the plan is recorded in
doc/design_review.rst.

**Analysis: the share of dip's and din's wiring (2026-12-26, extracted core).** The energy
bench at typ (`signoff sim signoff/shutcal.toml energy --corner typ` after `make layout` at
commit 51c32ee: 361.2 fJ), then its deck run again by hand with every extracted wiring
capacitor that touches dip or din (Cw lines of the core's extraction, 23.2 fF a node, of which
8.6 fF to vss, 7.8 fF to the trim drive lines tb0 to tb6 and tt0 to tt6, 2.1 fF to the tail,
1.9 fF between the two, 1.4 fF to the far input gate) scaled by a factor: 321.7 fJ at one half
and 282.6 fJ at zero. Each fF of wiring on the two nodes costs about 1.7 fJ, more than C vdd^2
(1.44 fJ) because part of it couples to nets that swing. With the rest of the core as it is,
the row is met only if the wiring falls below about 7 fF a node, a third of what the array
draws now. Most of it (the 8.6 fF to vss and the 7.8 fF to the drive lines, about 0.07 and
0.06 fF for each of a node's 128 units) goes with the unit count and the unit's own gate
contact and gate line, so the lever is the array's drawing (units that share gate poly and
contacts, gate lines off Metal1), not the devices' sizes. Which layer carries it was not
extracted separately. A rework of the trim array's layout; not done.

**Attempt 5: the trim array redrawn for less wiring (2026-12-26).** Following the analysis
above: rows of units sharing one poly line and one gate contact, no Metal1 gate line inside
the array (notes/layout-dip-wiring-load.md). Wiring on each node 23.3 to 14.95 fF; energy at
typ 331.0 fJ against 361.2 fJ on a copy of the tree at 8ff71ad (the CI run that the datasheet
names gives the figure of the committed core). The rest of each node's wiring, 7.1 fF, lies below
the array (the Metal3 line to the pair, the pair's drain tracks, the latch input) and was not
redrawn; the row needs about 9 fF a node less again, or the range that the redraw freed
(+29.3 mV at slow_cold against 25.9) spent on a smaller precharge or trim unit.

**Where it stands.** With the redrawn array the extracted core takes 331.0 fJ at typ (the CI
runs of commits 0a54433 and 3de4d62), 31 fJ over the row. What is left: the 7.1 fF a node of
wiring below the array (the Metal3 line to the pair, the pair's drain tracks, the latch
input), the range that the redraw freed (+29.3 / -29.7 mV at slow_cold against the row's 24)
for the sizer to spend on a smaller precharge or trim unit (its next round, with the drawn
15.0 fF a node, has not been run), and a latch stage that does not pull against the input
stage while dip and din fall, which is a change of topology and needs the specification's
design review before it is built.

**Attempt 6: wiring below the array, then the sizer (2026-12-27).** The part of each node's
wiring below the array redrawn (7.1 to 4.4 fF; 14.95 to 11.96 fF a node in all; 322.5 fJ at the
old sizes, extracted), then a sizer round with 10 fF a node as its allowance
(notes/sizing-energy-round.md): stage-1 tail 3.52 um, precharge 0.8 um, a narrower latch stage,
trim unit 0.15/0.18 um. On the extracted core: 283.0 fJ at typ with +27.3/-27.8 mV of range
at slow_cold (`signoff sim signoff/shutcal.toml energy --corner typ`, commit 0dcd0eb). The row
is met, and so is the aim of 285 fJ, by 2 fJ. The raw offset sigma rose from 6.27 to 6.92 mV
over the row's 30 samples, because the wider tail lowers stage 1's gain in front of the latch
stage.
