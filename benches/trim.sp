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
.save v(q)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
* bisection brackets
* All on one grid of 0.3 V over 2^13 (0.037 mV), about code 64's trip: code
* 63 within 4.7 mV of it, codes 0 and 127 within 75 mV on their side (the
* widest range is 61 mV, at fast_hot).
let bis_s = 0.3 / 2^13
let bis_vcm = vsup / 2
let bis_vsup = vsup
let bis_tstep = 40e-12
let bis_tclk0 = tclk0
let bis_tper = tper
set bis_keep = ( v(q) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
foreach code 64 63 0 127
  setplot const
  let cv = $code
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let bit = cv - 2 * floor(cv / 2)
    let cv = floor(cv / 2)
    let lv = bit * vsup
    alter $src pwl = [ 0 $&lv 1 $&lv ]
  end
  if $code = 64
    let bis_lo = -256 * bis_s
    let bis_hi = 256 * bis_s
    let bis_steps = 9
  end
  if $code = 63
    let bis_lo = below64 - 128 * bis_s
    let bis_hi = below64 + 128 * bis_s
    let bis_steps = 8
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
  source $ROOT/benches/trip_run.ctl
  echo "trip_c$code $&bis_trip $&bis_ok" >> plan.txt
  let trip_c$code = bis_trip
  let below64 = trip_c64 - bis_s / 2
end
setplot const
* the sweep at reltol 1e-3: steps within 0.04 mV of 1e-4 at a 10 ps cap (notes/ci-time.md)
option reltol=1e-3

* linear estimate of each code's trip
let ncode = 128
let lin = vector(ncode)
let c = 0
while c < ncode
  if c < 64
    let lin[c] = trip_c0 + (trip_c64 - trip_c0) * c / 64
  else
    let lin[c] = trip_c64 + (trip_c127 - trip_c64) * (c - 64) / 63
  end
  let c = c + 1
end

* sweep schedules
* Run 0 warms up at code 0 and reads every code once, swp_main below its
* estimate. A gain code is read again swp_gain below it in the next decision.
* Both levels lie below the trip point, so every decision is a 0 after a 0.
* Codes 0 and 1 are read in decisions 1 and 2, where the trip still depends
* on the decisions since the operating point. Run 0 reads them at swp_lo and
* run 1 at swp_hi, each after a warm-up at its own level, and their gain
* comes from that pair.
let swp_main = -1e-3
let swp_gain = -4e-3
let swp_lo = -3e-3
let swp_hi = 3e-3
compose gain_codes values 32 64 96 127
let stp_lead = 1.9e-9
let stp_edge = 50e-12
let stp_vcm = vsup / 2
let stp_tper = tper
let stp_tclk0 = tclk0
set stp_p = v_inp
set stp_n = v_inn
echo "ncode $&ncode" >> plan.txt
echo "run decision code level role" > schedule
foreach run 1 0
  setplot const
  if $run = 1
    let ndec = 3
    compose sch_code values 0 0 1
    compose sch_role values 2 1 1
    let sch_lv = vector(ndec)
    let sch_lv[0] = lin[0] + swp_hi
    let sch_lv[1] = lin[0] + swp_hi
    let sch_lv[2] = lin[1] + swp_hi
  else
    let ndec = 1 + ncode + length(gain_codes)
    let sch_code = vector(ndec)
    let sch_lv = vector(ndec)
    let sch_role = vector(ndec)
    let sch_code[0] = 0
    let sch_lv[0] = lin[0] + swp_lo
    let sch_role[0] = 2
    let k = 1
    let g = 0
    let c = 0
    while c < ncode
      let sch_code[k] = c
      let sch_lv[k] = lin[c] + swp_main
      if c < 2
        let sch_lv[k] = lin[c] + swp_lo
      end
      let sch_role[k] = 0
      let k = k + 1
      if g < length(gain_codes)
        if c = gain_codes[g]
          let sch_code[k] = c
          let sch_lv[k] = lin[c] + swp_gain
          let sch_role[k] = 1
          let k = k + 1
          let g = g + 1
        end
      end
      let c = c + 1
    end
  end
  let k = 0
  while k < ndec
    let kc = sch_code[k]
    let kl = sch_lv[k]
    let kr = sch_role[k]
    echo "$run $&k $&kc $&kl $&kr" >> schedule
    let k = k + 1
  end

* code sources: decision k's code is applied stp_lead before edge k
  let b = 0
  foreach src v_ta0 v_ta1 v_ta2 v_ta3 v_ta4 v_ta5 v_ta6
    let w = vector(4 * ndec)
    let w[0] = 0
    let w[1] = 0
    let k = 1
    let i = 2
    while k < ndec
      let t = tclk0 + k * tper - stp_lead
      let cprev = sch_code[k - 1]
      let cnow = sch_code[k]
      let bprev = floor(cprev / 2^b) - 2 * floor(cprev / 2^(b + 1))
      let bnow = floor(cnow / 2^b) - 2 * floor(cnow / 2^(b + 1))
      let w[i] = t
      let w[i + 1] = bprev * vsup
      let w[i + 2] = t + stp_edge
      let w[i + 3] = bnow * vsup
      let k = k + 1
      let i = i + 4
    end
    let w[4 * ndec - 2] = tclk0 + (ndec + 1) * tper
    let w[4 * ndec - 1] = bnow * vsup
    alter $src pwl = w
    let b = b + 1
  end

* one transient a run, to half a period after its last edge
  let stp_lv = sch_lv
  source $ROOT/benches/step_input.ctl
  let tstop = tclk0 + (ndec - 1) * tper + tper / 2
  delete all
  save v(x_dut.xco.dip) v(x_dut.xco.din)
* 40 ps cap: the steps within 0.02 mV of a 10 ps cap (notes/ci-time.md)
  tran 40p $&tstop
  wrdata sweep_$run v(x_dut.xco.dip) v(x_dut.xco.din)
  setplot const
  destroy all
end
.endc
.end
