shutcal lowvdd: decisions at 10 mV after calibration, for a 0.95 V supply
* ----------------------------------------------------------------------------
* lowvdd.sp: decisions at 10 mV after calibration
* ----------------------------------------------------------------------------
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.include $ROOT/benches/shutcal_logic.inc
.model m_cal d_cosim simulation="$ROOT/build/shutcal_cal_cosim.so" delay=1e-12

.param vstart=0 tramp=10n tper=4n tclk0=1n
* reset released in the low phase after edge 3, the supply up
.param trel={tclk0+3*tper+0.6*tper}
* first test decision at edge 57 (ready is due at edge 53)
.param k0=57 ndec=16
.param vcm={vdd/2} vth=0
.param d0=10m d1=-10m d2=10m d3=-10m d4=10m d5=-10m d6=10m d7=-10m
.include $ROOT/benches/decide_body.inc
.end
