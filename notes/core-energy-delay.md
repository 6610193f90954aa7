# Core energy and slow_cold delay over target

First cut (schematic, ngspice 45, code 64): 278 fJ per decision at typ (clock driver 50,
stage 1 127, latch stage 101), decision delay 1.21 ns at slow_cold (q rising).

Causes: the clock driver's third stage (1.5/3.0 um, ng=2) drove only the 2 um stage-2 tail
gate but put 4.5 um of gate on ck; the latch stage's PMOS tail opened 40 ps after ck and
pulled against xm5/xm6 for the whole time dip/din took to fall; the stage-1 tail (1.0/0.3 um)
set a slow fall of dip at slow_cold (about 0.4 V/ns).

Fix: clock-driver stage c 0.3/1.5 um (weak pull-down: ckb opens about 70 ps after ck at
slow_cold, while dip/din are still high; strong pull-up for a fast shut-off at reset),
precharge PMOS 0.6 to 0.4 um, stage-1 tail 1.0 to 1.4 um. Result: 244 fJ at typ (clock driver
42, stage 1 127, latch stage 75), delay 1.08/0.98 ns (q rise/fall) at slow_cold.
Cost: I/gm at fast_hot up 9 %, the end trim steps at fast_hot 1.07 and 1.11 mV.
Tried and not kept: SR latch NMOS 1.0 um and PMOS 2.0 um took 25 ps off the SR latch but the
extra load on op/on slowed regeneration by as much.
