# tgsw: series and shunt gates made before they broke

**Failure.** The first driver for the switch lines made calb by a third inverter
(cal -> I1 -> I2 -> I3 -> calb_i, against cal -> I1 -> I4 -> cal_i). calb_i then crossed
30-95 ps after cal_i (60 ps at typ, 97 ps at slow_cold; cal from a sg13g2_buf_1 driven
by a 50 ps edge). On cal 0 -> 1 the shunt NMOS (gate cal_i) was already on while the series NMOS
(gate calb_i) had not started to turn off: both gates conducted for 20-40 ps (each above 10 % of
its full conductance), at every corner. Schematic, ngspice 45, kit corner models.

**Cause.** The extra inversion is one small inverter driving an inv_4 input: its delay
(about 60 ps) is comparable with the 90-100 ps line edges. The natural break-before-make of a
mid-rail switch (each gate turns off early in its edge and on late in it) only holds while the
two lines cross within a fraction of an edge.

**Fix.** calb's path gets an always-on pass gate (TGD) in place of the inverter, made of I1's two
devices so its delay tracks I1's: cal -> TGD -> I3 -> calb_i against cal -> I1 -> I4 -> cal_i.
The lines now cross within 5-16 ps on cal 0 -> 1 and 18-38 ps (calb_i first) on 1 -> 0, and no
instant has both gates above 10 % of full conductance at any of the five corners, with the
buf_1 edge and with ideal 10 ps and 400 ps cal edges (one 3 ps instant at fast_hot with the
10 ps edge).

**Measurement trap met on the way.** A first check counted the extra charge drawn from inp with
inp and vcmp 200 mV apart. That charge also holds the shunt channel charge, which moves with
the vcmp level, so it read 3-4 fC of "shoot-through" on the transition that had none. The
check that stands evaluates each gate's conductance from its gate waveform (a DC sweep of
the same device at mid-rail) and looks for instants where both gates conduct.
