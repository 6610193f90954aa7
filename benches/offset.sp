shutcal offset: raw offset before trim, V_trip(64) by bisection
* ----------------------------------------------------------------------------
* offset.sp: raw offset before trim
* ----------------------------------------------------------------------------
* Code 64 sits half a step above midscale, so offset_mv averages about +1/2 step.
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

* reltol 1e-3: the trips of 1e-4 to a bisection step (notes/ci-time.md)
* noopiter: every transient's operating point needs gmin stepping; skip the direct try
.option method=gear reltol=1e-3 noopiter
.save v(q)
.control
setplot const
* +-37.5 mV on the grid of +-150 mV in 13 steps (0.0366 mV): six raw sigmas
let bis_lo = -1024 * 0.3 / 8192
let bis_hi = 1024 * 0.3 / 8192
let bis_steps = 11
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(q) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
source $ROOT/benches/trip_run.ctl
if bis_ok = 1
  let offset_mv = bis_trip * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset: the trip point lies outside +-37.5 mV; no figure"
  quit 1
end
.endc
.end
