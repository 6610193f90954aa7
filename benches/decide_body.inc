* ----------------------------------------------------------------------------
* decide_body.inc: power-up, calibration and test decisions
* ----------------------------------------------------------------------------
* The including deck sets the timing, references and levels
* (notes/bench-methods.md).
.param ta={tclk0+k0*tper-1.9n}
.csparam vsup={vdd} tper={tper} tclk0={tclk0} trel={trel} k0={k0} ndec={ndec} vth={vth}
.csparam d0={d0} d1={d1} d2={d2} d3={d3} d4={d4} d5={d5} d6={d6} d7={d7}

* calibration references: vcmp - vcmn = vth
v_cmp cmps 0 {vcm+vth/2}
v_cmn cmns 0 {vcm-vth/2}
* signal: vth + d(j mod 8) for decision j, 8 levels repeated
v_inp inps 0 pwl(0 {vcm+(vth+d0)/2} {tper-50p} {vcm+(vth+d0)/2} {tper} {vcm+(vth+d1)/2}
+ {2*tper-50p} {vcm+(vth+d1)/2} {2*tper} {vcm+(vth+d2)/2} {3*tper-50p} {vcm+(vth+d2)/2}
+ {3*tper} {vcm+(vth+d3)/2} {4*tper-50p} {vcm+(vth+d3)/2} {4*tper} {vcm+(vth+d4)/2}
+ {5*tper-50p} {vcm+(vth+d4)/2} {5*tper} {vcm+(vth+d5)/2} {6*tper-50p} {vcm+(vth+d5)/2}
+ {6*tper} {vcm+(vth+d6)/2} {7*tper-50p} {vcm+(vth+d6)/2} {7*tper} {vcm+(vth+d7)/2}
+ {8*tper-50p} {vcm+(vth+d7)/2} {8*tper} {vcm+(vth+d0)/2}) r=0 td={ta}
v_inn inns 0 pwl(0 {vcm-(vth+d0)/2} {tper-50p} {vcm-(vth+d0)/2} {tper} {vcm-(vth+d1)/2}
+ {2*tper-50p} {vcm-(vth+d1)/2} {2*tper} {vcm-(vth+d2)/2} {3*tper-50p} {vcm-(vth+d2)/2}
+ {3*tper} {vcm-(vth+d3)/2} {4*tper-50p} {vcm-(vth+d3)/2} {4*tper} {vcm-(vth+d4)/2}
+ {5*tper-50p} {vcm-(vth+d4)/2} {5*tper} {vcm-(vth+d5)/2} {6*tper-50p} {vcm-(vth+d5)/2}
+ {6*tper} {vcm-(vth+d6)/2} {7*tper-50p} {vcm-(vth+d6)/2} {7*tper} {vcm-(vth+d7)/2}
+ {8*tper-50p} {vcm-(vth+d7)/2} {8*tper} {vcm-(vth+d0)/2}) r=0 td={ta}

* logic: reset low from power-up, released at trel; no override
v_rst rst_a 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
v_ovr ovr_a 0 0
v_calovr calovr_a 0 0
v_c0 c0_a 0 0
v_c1 c1_a 0 0
v_c2 c2_a 0 0
v_c3 c3_a 0 0
v_c4 c4_a 0 0
v_c5 c5_a 0 0
v_c6 c6_a 0 0

* trap at reltol 1e-3 and a 60 ps cap: decisions read as signs only; xtrtol=7 in
* place of the trtol of 1 that ngspice sets for XSPICE devices (notes/ci-time.md)
.option method=trap reltol=1e-3 xtrtol=7
.save v(clk) v(q) v(qff) v(ready) v(cala) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
.tran 60p {tclk0+(k0+ndec+1)*tper}
.control
run
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "trel $&trel" >> plan.txt
echo "k0 $&k0" >> plan.txt
echo "ndec $&ndec" >> plan.txt
echo "vth $&vth" >> plan.txt
echo "levels $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7" >> plan.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk) v(q) v(qff) v(ready) v(cala) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
.endc
