*ng_script
* ----------------------------------------------------------------------------
* trip_bisect.ctl: trip point by bisection, one transient a step
* ----------------------------------------------------------------------------
* Benches read the second decision of a run: the first starts with dip and din
* at vdd and can trip 1.3 mV away (notes/trip-first-decision.md). Plots are
* kept, because destroying one breaks d_cosim's outputs in later transients
* (notes/cosim-inputs-at-tran-start.md). Interface: notes/bench-methods.md.
setplot const
let bis_a = bis_lo
let bis_b = bis_hi
let bis_seen0 = 0
let bis_seen1 = 0
let bis_mid = 0
let bis_v = 0
repeat $&bis_steps
  setplot const
  let bis_mid = (bis_a + bis_b) / 2
  let bis_vp = bis_vcm + bis_mid / 2
  let bis_vn = bis_vcm - bis_mid / 2
  alter $bis_p pwl = [ 0 $&bis_vp 1 $&bis_vp ]
  alter $bis_n pwl = [ 0 $&bis_vn 1 $&bis_vn ]
  tran $&bis_tstep $&bis_tstop
  let bis_last = length(v($bis_out)) - 1
  let const.bis_v = v($bis_out)[bis_last]
  setplot const
  if bis_v > bis_vsup / 2
    let bis_b = bis_mid
    let bis_seen1 = 1
  else
    let bis_a = bis_mid
    let bis_seen0 = 1
  end
end
setplot const
let bis_trip = (bis_a + bis_b) / 2
let bis_ok = bis_seen0 * bis_seen1
