* ----------------------------------------------------------------------------
* calibrate_session.sp: circuit of one calibration session
* ----------------------------------------------------------------------------
* benches/calibrate.py writes the session's deck around this circuit
* (notes/bench-methods.md). The override sources step from 0 to their level
* 10 ps into each transient, because d_cosim starts every transient with its
* inputs at 0 and hears only inputs that change (notes/cosim-inputs-at-tran-start.md).
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.include $ROOT/benches/shutcal_logic.inc
.model m_cal d_cosim simulation="$ROOT/build/shutcal_cal_cosim.so" delay=1e-12
.param vstart={vdd} tramp=10n tper=4n tclk0=1n
v_inp inps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_inn inns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmp cmps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmn cmns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_rst rst_a 0 pwl(0 0 1 0)
v_ovr ovr_a 0 pwl(0 0 1 0)
v_calovr calovr_a 0 pwl(0 0 1 0)
v_c0 c0_a 0 pwl(0 0 1 0)
v_c1 c1_a 0 pwl(0 0 1 0)
v_c2 c2_a 0 pwl(0 0 1 0)
v_c3 c3_a 0 pwl(0 0 1 0)
v_c4 c4_a 0 pwl(0 0 1 0)
v_c5 c5_a 0 pwl(0 0 1 0)
v_c6 c6_a 0 pwl(0 0 1 0)
* method, reltol and the step cap: set by calibrate.py's control block, per
* mode (notes/ci-time.md)
* noopiter: every transient's operating point needs gmin stepping; skip the direct try
* xtrtol=7: ngspice cuts trtol to 1 wherever XSPICE devices sit; 7 is its default
.option noopiter xtrtol=7
.save v(clk) v(q) v(ready) v(cala) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
