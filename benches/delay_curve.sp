shutcal delay_curve: decision delay against overdrive, code 64
* ----------------------------------------------------------------------------
* delay_curve.sp: clk-to-q delay against overdrive
* ----------------------------------------------------------------------------
* For the datasheet's curve only; no row reads it.
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.param vstart={vdd} tramp=10p tper=4n tclk0=0.5n
.csparam vsup={vdd} tper={tper} tclk0={tclk0}

v_inp inps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_inn inns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmp cmps 0 {vdd/2}
v_cmn cmns 0 {vdd/2}
v_ta0 ta0 0 0
v_ta1 ta1 0 0
v_ta2 ta2 0 0
v_ta3 ta3 0 0
v_ta4 ta4 0 0
v_ta5 ta5 0 0
v_ta6 ta6 0 {vdd}
v_cala cala 0 0

* noopiter: every transient's operating point needs gmin stepping; skip the direct try
.option method=gear reltol=1e-4 noopiter
.save v(clk) v(q)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "overdrives 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 30e-3 100e-3" >> plan.txt
let bis_lo = -0.15
let bis_hi = 0.15
let bis_steps = 13
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(clk) v(q) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
source $ROOT/benches/trip_run.ctl
echo "trip $&bis_trip $&bis_ok" >> plan.txt
let trip = bis_trip
let n = 0
foreach od 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 30e-3 100e-3
  setplot const
  let stp_lv = vector(6)
  let stp_lv[0] = trip - $od
  let stp_lv[1] = trip - $od
  let stp_lv[2] = trip + $od
  let stp_lv[3] = trip - $od
  let stp_lv[4] = trip + $od
  let stp_lv[5] = trip - $od
  let stp_vcm = vsup / 2
  let stp_tper = tper
  let stp_tclk0 = tclk0
  let stp_lead = 1.9e-9
  let stp_edge = 50e-12
  set stp_p = v_inp
  set stp_n = v_inn
  source $ROOT/benches/step_input.ctl
  let tstop = tclk0 + 6 * tper
  tran 10p $&tstop
  wrdata delay_od$&n v(clk) v(q)
  setplot const
  let n = n + 1
end
.endc
.end
