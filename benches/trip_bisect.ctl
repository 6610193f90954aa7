*ng_script
* trip_bisect.ctl: trip point of the comparator by bisection, one transient a step.
* Sourced from a bench's .control block, in the const plot. It sets the
* differential input vd of two PWL sources, p at bis_vcm + vd/2 and n at
* bis_vcm - vd/2, runs "tran bis_tstep bis_tstop" and reads node bis_out at the
* last time point: above bis_vsup/2 means vd is above the trip point. A bench
* reads the second decision of the run, just after its reset phase began (the SR
* latch holds it): the first decision starts from the operating point, where dip
* and din sit at vdd, while in steady clocking the 2 ns precharge leaves them a few
* mV short, more so on the larger capacitance; at code 127 (typ) the first decision
* trips 1.3 mV away from the second, and the second agrees with the sixth within
* 0.04 mV (notes: trip-first-decision).
* In:  vectors bis_lo bis_hi (V, the bracket), bis_steps, bis_vcm, bis_vsup,
*      bis_tstep bis_tstop; variables bis_p bis_n (source names), bis_out (node).
* Plots are kept, not destroyed: destroying one breaks d_cosim's outputs in later
* transients of the session (notes: cosim-inputs-at-tran-start).
* Out: vector bis_trip (V, the middle of the last bracket) and bis_ok, which is 1
*      only if both decisions were seen, so the trip lies inside the bracket.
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
