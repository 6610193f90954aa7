shutcal trim steps: end-code and midscale steps by bisection
* ----------------------------------------------------------------------------
* trim_steps.sp: largest trim step by bisection, for the sizer
* ----------------------------------------------------------------------------
* The end steps and the 63/64 carry are the largest of the array, so their
* largest stands in for the trim bench's sweep (notes/bench-methods.md). A trip
* point outside its bracket ends the run with an error.
* DC start: the supply is up at t = 0, latches start from the operating point.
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
v_ta6 ta6 0 0
v_cala cala 0 0

.option method=gear reltol=1e-4
.save v(q)
.control
setplot const
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 10e-12
let bis_tstop = tclk0 + tper + 2.3e-9
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
let span = 0.128

* coarse: code 64, then 0 below it and 127 above it
* fine: 1 above 0, 126 below 127, 63 below 64
foreach code 64 0 127 1 126 63
  setplot const
  let cv = $code
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let bit = cv - 2 * floor(cv / 2)
    let cv = floor(cv / 2)
    alter $src dc = bit * vsup
  end
  let bis_steps = 9
  if $code = 64
    let bis_lo = -0.01
    let bis_hi = 0.01
    let bis_steps = 8
  end
  if $code = 0
    let bis_lo = trip_c64 - span
    let bis_hi = trip_c64
    let bis_steps = 12
  end
  if $code = 127
    let bis_lo = trip_c64
    let bis_hi = trip_c64 + span
    let bis_steps = 12
  end
  if $code = 1
    let bis_lo = trip_c0 - 0.001
    let bis_hi = trip_c0 + 0.004
  end
  if $code = 126
    let bis_lo = trip_c127 - 0.004
    let bis_hi = trip_c127 + 0.001
  end
  if $code = 63
    let bis_lo = trip_c64 - 0.004
    let bis_hi = trip_c64 + 0.001
  end
  source $ROOT/benches/trip_bisect.ctl
  setplot const
  if bis_ok = 0
    echo "trim_steps: the trip point of code $code lies outside its bracket; no figure"
    quit 1
  end
  let trip_c$code = bis_trip
end

setplot const
let step_low_mv = (trip_c1 - trip_c0) * 1000
let step_high_mv = (trip_c127 - trip_c126) * 1000
let step_mid_mv = (trip_c64 - trip_c63) * 1000
let step_max_mv = abs(step_low_mv)
if abs(step_high_mv) > step_max_mv
  let step_max_mv = abs(step_high_mv)
end
if abs(step_mid_mv) > step_max_mv
  let step_max_mv = abs(step_mid_mv)
end
let range_pos_mv = (trip_c127 - trip_c64) * 1000
let range_neg_mv = (trip_c64 - trip_c0) * 1000
echo "step_low_mv = $&step_low_mv"
echo "step_high_mv = $&step_high_mv"
echo "step_mid_mv = $&step_mid_mv"
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
