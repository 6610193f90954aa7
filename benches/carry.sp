shutcal carry: trim steps at the 31/32, 63/64 and 95/96 carries, by bisection
* ----------------------------------------------------------------------------
* carry.sp: trim steps at three carries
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
v_ta0 ta0 0 pwl(0 0 1 0)
v_ta1 ta1 0 pwl(0 0 1 0)
v_ta2 ta2 0 pwl(0 0 1 0)
v_ta3 ta3 0 pwl(0 0 1 0)
v_ta4 ta4 0 pwl(0 0 1 0)
v_ta5 ta5 0 pwl(0 0 1 0)
v_ta6 ta6 0 pwl(0 0 1 0)
v_cala cala 0 0

* reltol 1e-3: the trips of 1e-4 to a bisection step (notes/ci-time.md)
* noopiter: every transient's operating point needs gmin stepping; skip the direct try
.option method=gear reltol=1e-3 noopiter
.save v(q)
.control
setplot const
echo "vdd $&vsup" > plan.txt
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(q) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
* code 63 first on the +-150 mV bracket; 31 and 95 within 75 mV of it, on the
* same 0.0366 mV grid; each upper code about its lower code's trip
let bis_s = 0.3 / 8192
let trip63 = 0
let lower_trip = 0

foreach code 63 64 31 32 95 96
  setplot const
  let cv = $code
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let bit = cv - 2 * floor(cv / 2)
    let cv = floor(cv / 2)
    let lv = bit * vsup
    alter $src pwl = [ 0 $&lv 1 $&lv ]
  end

  let upper = 1 - ($code - 2 * floor($code / 2))
  if upper > 0.5
    let bis_lo = lower_trip - 4e-3
    let bis_hi = lower_trip + 4e-3
    let bis_steps = 8
  end
  if $code = 63
    let bis_lo = -4096 * bis_s
    let bis_hi = 4096 * bis_s
    let bis_steps = 13
  end
  if $code = 31
    let bis_lo = trip63 - 2048 * bis_s
    let bis_hi = trip63
    let bis_steps = 11
  end
  if $code = 95
    let bis_lo = trip63 + bis_s
    let bis_hi = trip63 + bis_s + 2048 * bis_s
    let bis_steps = 11
  end
  source $ROOT/benches/trip_run.ctl
  echo "trip_c$code $&bis_trip $&bis_ok" >> plan.txt
  let lower_trip = bis_trip
  if $code = 63
    let trip63 = bis_trip - bis_s / 2
  end
end
.endc
.end
