shutcal energy: energy per decision at 250 MHz, about V_trip(64) +- 1 mV
* ----------------------------------------------------------------------------
* energy.sp: energy per decision at 250 MHz
* ----------------------------------------------------------------------------
* DC start: the supply is up at t = 0, latches start from the operating point.
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.param vstart={vdd} tramp=10p tper=4n tclk0=0.5n
.csparam vsup={vdd} tper={tper} tclk0={tclk0}

v_inp inps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_inn inns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmp cmps 0 {vdd/2}
v_cmn cmns 0 {vdd/2}
* code 64
v_ta0 ta0 0 0
v_ta1 ta1 0 0
v_ta2 ta2 0 0
v_ta3 ta3 0 0
v_ta4 ta4 0 0
v_ta5 ta5 0 0
v_ta6 ta6 0 {vdd}
v_cala cala 0 0

.option method=gear reltol=1e-4
.save v(clk) v(q) i(v_vdd)
.control
set wr_singlescale
set wr_vecnames
setplot const
let bis_lo = -0.15
let bis_hi = 0.15
let bis_steps = 13
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(clk) v(q) i(v_vdd) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
source $ROOT/benches/trip_run.ctl
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "trip $&bis_trip $&bis_ok" >> plan.txt
echo "first 2" >> plan.txt
echo "count 16" >> plan.txt
let stp_lv = vector(18)
let k = 0
while k < 18
  let stp_lv[k] = bis_trip + 1e-3 * (2 * (k - 2 * floor(k / 2)) - 1)
  let k = k + 1
end
let stp_vcm = vsup / 2
let stp_tper = tper
let stp_tclk0 = tclk0
let stp_lead = 1.9e-9
let stp_edge = 50e-12
set stp_p = v_inp
set stp_n = v_inn
source $ROOT/benches/step_input.ctl
let tstop = tclk0 + 18 * tper + 0.2e-9
tran 10p $&tstop
wrdata energy v(clk) v(q) i(v_vdd)
.endc
.end
