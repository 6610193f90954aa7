*ng_script
* ----------------------------------------------------------------------------
* history2_bisect.ctl: trip point after two given decisions
* ----------------------------------------------------------------------------
* As history_bisect.ctl, with hist_first and hist_second the signs of the two
* decisions before the one read; hist_tmove2 is one period after hist_tmove.
setplot const
let hist_a = hist_lo
let hist_b = hist_hi
let hist_seen0 = 0
let hist_seen1 = 0
let hist_q = 0
let hist_k = 0
let hist_vfirst = (2 * hist_first - 1) * hist_vpre
let hist_vsecond = (2 * hist_second - 1) * hist_vpre
let hist_pa = hist_vcm + hist_vfirst / 2
let hist_na = hist_vcm - hist_vfirst / 2
let hist_pb = hist_vcm + hist_vsecond / 2
let hist_nb = hist_vcm - hist_vsecond / 2
let hist_tmoved = hist_tmove + 50e-12
let hist_tmoved2 = hist_tmove2 + 50e-12
while hist_k < hist_steps
  setplot const
  let hist_k = hist_k + 1
  let hist_mid = (hist_a + hist_b) / 2
  let hist_p1 = hist_vcm + hist_mid / 2
  let hist_n1 = hist_vcm - hist_mid / 2
  alter $hist_p pwl = [ 0 $&hist_pa $&hist_tmove $&hist_pa $&hist_tmoved $&hist_pb $&hist_tmove2 $&hist_pb $&hist_tmoved2 $&hist_p1 1 $&hist_p1 ]
  alter $hist_n pwl = [ 0 $&hist_na $&hist_tmove $&hist_na $&hist_tmoved $&hist_nb $&hist_tmove2 $&hist_nb $&hist_tmoved2 $&hist_n1 1 $&hist_n1 ]
  tran $&hist_tstep $&hist_tstop
  let hist_last = length(v($hist_out)) - 1
  let const.hist_q = v($hist_out)[hist_last]
  setplot const
  if hist_q > hist_vsup / 2
    let hist_b = hist_mid
    let hist_seen1 = 1
  else
    let hist_a = hist_mid
    let hist_seen0 = 1
  end
end
setplot const
let hist_trip = (hist_a + hist_b) / 2
let hist_ok = hist_seen0 * hist_seen1
