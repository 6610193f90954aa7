shutcal trim: trim transfer T(code) = V_trip(code) - V_trip(64), all 128 codes
* ----------------------------------------------------------------------------
* trim.sp: trim transfer over all 128 codes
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

* noopiter: every transient's operating point needs gmin stepping; skip the direct try
.option method=gear reltol=1e-4 noopiter
.save v(q) v(x_dut.xco.dip) v(x_dut.xco.din)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
let bis_lo = -0.15
let bis_hi = 0.15
let bis_steps = 13
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(q) v(x_dut.xco.dip) v(x_dut.xco.din) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
foreach code 0 64 127 63
  setplot const
  let cv = $code
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let bit = cv - 2 * floor(cv / 2)
    let cv = floor(cv / 2)
    let lv = bit * vsup
    alter $src pwl = [ 0 $&lv 1 $&lv ]
  end
  source $ROOT/benches/trip_run.ctl
  echo "trip_c$code $&bis_trip $&bis_ok" >> plan.txt
  let trip_c$code = bis_trip
end
setplot const
* the sweep at reltol 1e-3: steps within 0.04 mV of 1e-4 at a 10 ps cap (notes/ci-time.md)
option reltol=1e-3
* code sweep: code c is applied stp_lead before edge c+1 (edge 0 warms up at 0)
let ncode = 128
let stp_lead = 1.9e-9
let stp_edge = 50e-12
let b = 0
foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
  let w = vector(4 * ncode)
  let w[0] = 0
  let w[1] = 0
  let c = 1
  let i = 2
  while c < ncode
    let t = tclk0 + (c + 1) * tper - stp_lead
    let bprev = floor((c - 1) / 2^b) - 2 * floor((c - 1) / 2^(b + 1))
    let bnow = floor(c / 2^b) - 2 * floor(c / 2^(b + 1))
    let w[i] = t
    let w[i + 1] = bprev * vsup
    let w[i + 2] = t + stp_edge
    let w[i + 3] = bnow * vsup
    let c = c + 1
    let i = i + 4
  end
  let w[4 * ncode - 2] = tclk0 + (ncode + 2) * tper
  let w[4 * ncode - 1] = bnow * vsup
  alter $src pwl = w
  let b = b + 1
end
let stp_vcm = vsup / 2
let stp_tper = tper
let stp_tclk0 = tclk0
set stp_p = v_inp
set stp_n = v_inn
let tstop = tclk0 + (ncode + 1) * tper
echo "sweep_first 1" >> plan.txt
echo "ncode 128" >> plan.txt
foreach lvl -3e-3 3e-3
  setplot const
  let stp_lv = vector(ncode + 1)
  let stp_lv[0] = trip_c0 + $lvl
  let c = 0
  while c < ncode
    if c < 64
      let tl = trip_c0 + (trip_c64 - trip_c0) * c / 64
    else
      let tl = trip_c64 + (trip_c127 - trip_c64) * (c - 64) / 63
    end
    let stp_lv[c + 1] = tl + $lvl
    let c = c + 1
  end
  source $ROOT/benches/step_input.ctl
* 40 ps cap: the steps within 0.02 mV of a 10 ps cap (notes/ci-time.md)
  tran 40p $&tstop
  wrdata sweep_$lvl v(x_dut.xco.dip) v(x_dut.xco.din)
  setplot const
  let k = 0
  echo "levels_$lvl" > levels_$lvl
  while k < ncode + 1
    let lvk = stp_lv[k]
    echo "$&lvk" >> levels_$lvl
    let k = k + 1
  end
  destroy all
end
.endc
.end
