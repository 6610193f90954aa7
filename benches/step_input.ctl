*ng_script
* ----------------------------------------------------------------------------
* step_input.ctl: differential input, one value a decision
* ----------------------------------------------------------------------------
* Each value is applied stp_lead before its edge, in the reset phase.
* Interface: notes/bench-methods.md.
setplot const
let stp_n_dec = length(stp_lv)
let stp_wp = vector(4 * stp_n_dec - 2)
let stp_wn = vector(4 * stp_n_dec - 2)
let stp_wp[0] = 0
let stp_wp[1] = stp_vcm + stp_lv[0] / 2
let stp_wn[0] = 0
let stp_wn[1] = stp_vcm - stp_lv[0] / 2
let stp_k = 1
let stp_i = 2
while stp_k < stp_n_dec
  let stp_t = stp_tclk0 + stp_k * stp_tper - stp_lead
  let stp_wp[stp_i] = stp_t
  let stp_wp[stp_i + 1] = stp_vcm + stp_lv[stp_k - 1] / 2
  let stp_wp[stp_i + 2] = stp_t + stp_edge
  let stp_wp[stp_i + 3] = stp_vcm + stp_lv[stp_k] / 2
  let stp_wn[stp_i] = stp_t
  let stp_wn[stp_i + 1] = stp_vcm - stp_lv[stp_k - 1] / 2
  let stp_wn[stp_i + 2] = stp_t + stp_edge
  let stp_wn[stp_i + 3] = stp_vcm - stp_lv[stp_k] / 2
  let stp_k = stp_k + 1
  let stp_i = stp_i + 4
end
alter $stp_p pwl = stp_wp
alter $stp_n pwl = stp_wn
