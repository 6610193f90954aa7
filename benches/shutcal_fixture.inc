* ----------------------------------------------------------------------------
* shutcal_fixture.inc: the IP as a column sees it
* ----------------------------------------------------------------------------
* vdd feeds the IP alone (its energy is i(v_vdd)); vddb feeds the bench's
* clock buffer, trim and cal buffers and output flip-flop.
v_vdd  vdd  0 pwl(0 {vstart} {tramp} {vdd})
v_vddb vddb 0 pwl(0 {vstart} {tramp} {vdd})

* clock: 50 ps edges into a stdcell buffer, whose output is the clk net of
* the IP and of the flip-flop (a real impedance between source and pin)
v_clk clks 0 pulse(0 {vdd} {tclk0} 50p 50p {tper/2-50p} {tper})
x_clkbuf clk clks vddb 0 sg13g2_buf_4

* inputs and references through 1 kOhm
r_inp inps inp 1k
r_inn inns inn 1k
r_cmp cmps vcmp 1k
r_cmn cmns vcmn 1k

* the IP
x_dut inp inn vcmp vcmn clk cal t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 shutcal

* The SR latch is bistable with ck low: a DC start takes q = 0 (a nodeset, a
* hint to the operating point only; from a supply ramp the latch starts as
* ngspice finds it, since every node is then at 0). Without it the operating
* point could take the metastable q = qb (notes/core-trip-bench-state.md).
.nodeset v(q)=0 v(qb)={vdd}

* its load: the output flip-flop, on its own supply, never reset
x_ff qff qffb clk q vddb vddb 0 sg13g2_dfrbp_1

* trim code and cal reach the IP through stdcell buffers
x_bt0 t0 ta0 vddb 0 sg13g2_buf_1
x_bt1 t1 ta1 vddb 0 sg13g2_buf_1
x_bt2 t2 ta2 vddb 0 sg13g2_buf_1
x_bt3 t3 ta3 vddb 0 sg13g2_buf_1
x_bt4 t4 ta4 vddb 0 sg13g2_buf_1
x_bt5 t5 ta5 vddb 0 sg13g2_buf_1
x_bt6 t6 ta6 vddb 0 sg13g2_buf_1
x_bcal cal cala vddb 0 sg13g2_buf_1
