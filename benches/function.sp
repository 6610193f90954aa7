shutcal function: power-up, calibration with the logic acting, 32 decisions
* ----------------------------------------------------------------------------
* function.sp: calibration and 32 decisions from power-up
* ----------------------------------------------------------------------------
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.include $ROOT/benches/shutcal_logic.inc
.model m_cal d_cosim simulation="$ROOT/build/shutcal_cal_cosim.so" delay=1e-12

.param vstart=0 tramp=10n tper=4n tclk0=1n
* reset released in the low phase after edge 3, the supply up
.param trel={tclk0+3*tper+0.6*tper}
* first test decision at edge 57 (ready is due at edge 53)
.param k0=57 ndec=32
.param vcm={vdd/2} vth=8m
.param d0=2m d1=-800m d2=10m d3=-2m d4=100m d5=-10m d6=800m d7=-100m
.include $ROOT/benches/decide_body.inc
.end
