shutcal history2: trip point against the decision two back
* ----------------------------------------------------------------------------
* history2.sp: trip point after two unequal decisions
* ----------------------------------------------------------------------------
* Outside the rows: a recorded run (notes/trip-history.md).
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
.save v(q)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
let hist_vcm = vsup / 2
let hist_vsup = vsup
let hist_vpre = vpre
let hist_tmove = tclk0 + tper - 1.9e-9
let hist_tmove2 = tclk0 + 2 * tper - 1.9e-9
let hist_tstep = 40e-12
let hist_tstop = tclk0 + 2 * tper + 2.3e-9
set hist_p = v_inp
set hist_n = v_inn
set hist_out = q

* after 0 then 0 over the wide bracket, the others about it
let hist_first = 0
let hist_second = 0
let hist_lo = -0.06
let hist_hi = 0.06
let hist_steps = 13
source $ROOT/benches/history2_bisect.ctl
echo "trip_after00 $&hist_trip $&hist_ok" >> plan.txt
let trip_after00 = hist_trip
foreach pair 10 01 11
  setplot const
  let hist_first = $pair / 10
  let hist_first = floor(hist_first)
  let hist_second = $pair - 10 * hist_first
  let hist_lo = trip_after00 - 2e-3
  let hist_hi = trip_after00 + 2e-3
  let hist_steps = 9
  source $ROOT/benches/history2_bisect.ctl
  echo "trip_after$pair $&hist_trip $&hist_ok" >> plan.txt
end
.endc
.end
