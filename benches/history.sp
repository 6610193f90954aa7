shutcal history: trip after a decision of 1 minus trip after a decision of 0
* ----------------------------------------------------------------------------
* history.sp: trip point against the previous decision
* ----------------------------------------------------------------------------
* DC start: the supply is up at t = 0, latches start from the operating point.
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.param vstart={vdd} tramp=10p tper=4n tclk0=0.5n vpre=50m
.csparam vsup={vdd} tper={tper} tclk0={tclk0} vpre={vpre}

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

* noopiter: every transient's operating point needs gmin stepping; skip the direct try
.option method=gear reltol=1e-4 noopiter
.save v(q) v(x_dut.xco.dip) v(x_dut.xco.din) v(x_dut.ck)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "vpre $&vpre" >> plan.txt
let hist_vcm = vsup / 2
let hist_vsup = vsup
let hist_vpre = vpre
let hist_tmove = tclk0 + tper - 1.9e-9
let hist_tstep = 40e-12
let hist_tstop = tclk0 + tper + 2.3e-9
set hist_p = v_inp
set hist_n = v_inn
set hist_out = q

* after a 0 over the wide bracket, after a 1 about it
let hist_first = 0
let hist_lo = -0.06
let hist_hi = 0.06
let hist_steps = 13
source $ROOT/benches/history_bisect.ctl
echo "trip_after0 $&hist_trip $&hist_ok" >> plan.txt
let trip_after0 = hist_trip

let hist_first = 1
let hist_lo = trip_after0 - 2e-3
let hist_hi = trip_after0 + 2e-3
let hist_steps = 9
source $ROOT/benches/history_bisect.ctl
echo "trip_after1 $&hist_trip $&hist_ok" >> plan.txt
let trip_after1 = hist_trip

* one run of each history at the mean trip point, for the waveforms
foreach first 0 1
  setplot const
  let hist_first = $first
  let hist_lo = (trip_after0 + trip_after1) / 2
  let hist_hi = hist_lo
  let hist_steps = 1
  source $ROOT/benches/history_bisect.ctl
  setplot $hist_plot
  wrdata wave_after$first v(x_dut.ck) v(x_dut.xco.dip) v(x_dut.xco.din) v(q)
end
.endc
.end
