*ng_script
* ----------------------------------------------------------------------------
* trip_run.ctl: trip point by bisection in one transient
* ----------------------------------------------------------------------------
* One decision a step, each on its own clock edge: the transient pauses in
* the reset phase after each decision, reads q and moves the input to the
* next midpoint (50 ps ramp) before resuming. The decision at the first edge
* is not read: it starts with dip and din at vdd and can trip 1.3 mV away
* (notes/trip-first-decision.md). Breakpoints are cleared before and after,
* because a stop left in place would pause the next transient; clearing them
* also drops the deck's .save list, which the caller gives again in bis_keep.
* Interface: notes/bench-methods.md.
setplot const
let bis_a = bis_lo
let bis_b = bis_hi
let bis_seen0 = 0
let bis_seen1 = 0
let bis_v = 0
let bis_t = 0
let bis_k = 1
let bis_mid = (bis_a + bis_b) / 2
let bis_vp = bis_vcm + bis_mid / 2
let bis_vn = bis_vcm - bis_mid / 2
alter $bis_p pwl = [ 0 $&bis_vp 1 $&bis_vp ]
alter $bis_n pwl = [ 0 $&bis_vn 1 $&bis_vn ]
let bis_tread = bis_tclk0 + bis_tper + 2.3e-9
let bis_tend = bis_tclk0 + bis_steps * bis_tper + 2.3e-9
delete all
save $bis_keep
if bis_steps > 1
  stop when time = $&bis_tread
end
tran $&bis_tstep $&bis_tend
set bis_plot = $curplot

repeat $&bis_steps
  setplot $bis_plot
  let bis_last = length(v($bis_out)) - 1
  let const.bis_v = v($bis_out)[bis_last]
  let const.bis_t = time[bis_last]
  setplot const
  if bis_v > bis_vsup / 2
    let bis_b = bis_mid
    let bis_seen1 = 1
  else
    let bis_a = bis_mid
    let bis_seen0 = 1
  end

  * next midpoint, unless this was the last step
  if bis_k < bis_steps
    let bis_old_p = bis_vp
    let bis_old_n = bis_vn
    let bis_mid = (bis_a + bis_b) / 2
    let bis_vp = bis_vcm + bis_mid / 2
    let bis_vn = bis_vcm - bis_mid / 2
    let bis_t1 = bis_t + 50e-12
    alter $bis_p pwl = [ 0 $&bis_old_p $&bis_t $&bis_old_p $&bis_t1 $&bis_vp 1 $&bis_vp ]
    alter $bis_n pwl = [ 0 $&bis_old_n $&bis_t $&bis_old_n $&bis_t1 $&bis_vn 1 $&bis_vn ]
    let bis_k = bis_k + 1
    let bis_tread = bis_tread + bis_tper
    if bis_k < bis_steps
      stop when time = $&bis_tread
    end
    resume
  end
end
delete all
save $bis_keep
setplot const
let bis_trip = (bis_a + bis_b) / 2
let bis_ok = bis_seen0 * bis_seen1
