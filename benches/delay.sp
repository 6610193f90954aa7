shutcal delay: decision delay at 1 mV over the trip point, codes 0, 64, 127
* ----------------------------------------------------------------------------
* delay.sp: decision delay at 1 mV overdrive
* ----------------------------------------------------------------------------
* DC start: the supply is up at t = 0, latches start from the operating point
* with ck = 0 (stage 1 precharged, op/on low); the first decision sets q.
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
.save v(clk) v(q)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "codes 0 64 127" >> plan.txt
* code 64 first; the ends within 75 mV of it, on the grid of a +-150 mV
* bracket in 13 steps (0.0366 mV), as the trim bench does
let bis_s = 0.3 / 8192
let below64 = 0
foreach code 64 0 127
  setplot const
  let cv = $code
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let bit = cv - 2 * floor(cv / 2)
    let cv = floor(cv / 2)
    alter $src dc = bit * vsup
  end
  if $code = 64
    let bis_lo = -256 * bis_s
    let bis_hi = 256 * bis_s
    let bis_steps = 9
  end
  if $code = 0
    let bis_lo = below64 - 2048 * bis_s
    let bis_hi = below64
    let bis_steps = 11
  end
  if $code = 127
    let bis_lo = below64 + bis_s
    let bis_hi = below64 + bis_s + 2048 * bis_s
    let bis_steps = 11
  end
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
  echo "trip_c$code $&bis_trip $&bis_ok" >> plan.txt
  let trip_c$code = bis_trip
  let below64 = trip_c64 - bis_s / 2
  let stp_lv = vector(6)
  let stp_lv[0] = bis_trip - 1e-3
  let stp_lv[1] = bis_trip - 1e-3
  let stp_lv[2] = bis_trip + 1e-3
  let stp_lv[3] = bis_trip - 1e-3
  let stp_lv[4] = bis_trip + 1e-3
  let stp_lv[5] = bis_trip - 1e-3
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
  wrdata delay_c$code v(clk) v(q)
  destroy all
end
.endc
.end
