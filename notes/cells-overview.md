# Cells: structure and the reasons for their sizes

This note holds the descriptions and size histories that used to head the files in cells/.
The cells keep a short reason beside each device.

**Top (cells/shutcal.spice).** The analog top is included by the benches and is never a
listed cell, because a listed parent hides its child's layout. It joins four blocks, one a
file:

- shutcal_tgsw, the input switches (series transmission gates, and shunt gates to vcmp and
  vcmn in calibration);
- shutcal_clkdrv, the clock driver, which makes ck for stage 1 and ckb for stage 2;
- shutcal_core, the drawn core (layout/shutcal_core.tcl, netlist cells/shutcal_core.spice),
  which holds the integrating input stage, the 7-bit switched-MOS-capacitor trim array on dip
  and din, and the latch stage;
- shutcal_srlatch, the output latch (inverters and a NAND SR latch), where q = 1 means
  inp > inn.

cal = 1 calibrates: the inputs are switched off, xp and xn are held on vcmp and vcmn, and the
trip point moves by -1/2 step. t6..t0 is the offset-binary trim code, and code 64 is
midscale plus 1/2 step. The c_w* capacitors are estimated wire loads of the first floorplan,
not devices. They stand for the routing outside the drawn core, whose own wiring (dip and din
included) comes from its extraction.

**Core (cells/shutcal_core.spice).** The core is the drawn level of the comparator. Its three
blocks keep their own files, read by .include from the same folder, so their sizes and
comments stay in one place. dip and din are labelled in the layout's top cell, so benches can
still probe v(x.dip) and v(x.din) when the core is simulated from its extraction.

**Input stage (cells/shutcal_input.spice).** The sizes come from round 1, evaluation 19 of the
sizer (sizing/size_first.log), run with an extraction allowance of 10 fF a node. They were rounded
to the 10 nm that the kit's generators draw (the sizer proposed a tail of 1.885 um and a
precharge of 0.875 um). The pair was kept from the offset-area resize
(notes/core-offset-area.md). The precharge was later widened to 1.2 um for the drawn core's
wiring, as its comment says.

**Trim array (cells/shutcal_trim.py and the netlist it writes).** Every capacitor is one unit
finger, with its gate on the node, source and drain tied to a drive line, and bulk on vss. A
finger whose drive line is low is inverted and adds its oxide capacitance. One whose line is
high is off and adds its overlap only. Bit i has 2^i fingers on dip driven by tb_i (t_i
inverted) and 2^i on din driven by tt_i (t_i buffered). t_i = 1 therefore adds capacitance to
dip, dip falls slower, and V_trip rises with code. cal = 1 turns on one more unit on din,
which shifts V_trip by -1/2 step during calibration only. One unit on dip, with its drive tied
to vdd, matches that unit's overlap in normal mode. The unit finger's size is set in the
generator only. It comes from round 1, evaluation 19 of the sizer (0.175/0.195 um in
sizing/size_first.log, rounded to the 10 nm that the kit's generator draws). With 10 fF of allowance
a node it gave a range of 28.2 mV at slow_cold and a largest step of 0.99 mV at fast_hot
(schematic). The bit drivers have L = 0.13 um.

**Clock driver (cells/shutcal_clkdrv.spice).** Stage b is 1.06/2.42 um (it was 1.5/3.0 um),
from round 1, evaluation 19 of the sizer. Stage c has a weak pull-down, so ckb falls about
70 ps after ck at slow_cold. The stage-2 tail then opens while dip and din are still high, none
of that time is on the decision path, and there is less crowbar current. Its strong pull-up
shuts stage 2 fast at reset. Stage c puts 1.8 um of gate on ck instead of 4.5 um, and the
clock driver takes 42 fJ instead of 50 fJ at typ.

**Latch stage (cells/shutcal_latch.spice).** The PMOS tail is 1.42 um (it was 2.0 um), and the
input and reset devices are 1.04 um, both from round 1, evaluation 19 of the sizer. The PMOS
cross pair is 1.4/0.18 um. It was 1.0/0.13 um, and at that size it alone gave 3.1 mV of raw
offset sigma (schematic, seeds 1-30, notes/core-offset-area.md). Its W*L was doubled with W/L
about the same, which adds gate load on op and on. The NMOS cross pair is 0.7/0.18 um. It was
0.5/0.13 um, where it gave about 1.4 mV of raw offset sigma (the latch stage's 5.1 mV less
xm5/xm6 and xm1/xm2, in the same runs), and its W*L was doubled too.
