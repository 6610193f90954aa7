known-answer case for benches/history_bisect.ctl
* An ideal comparator with memory stands in for the IP: a switch holds the sign
* of the first decision (+1 or -1) on c_mem until TMOVE, and q is vsup when
* inp - inn > VOS + H * v(mem). After a 1 the trip is VOS + H, after a 0
* VOS - H, so the history term is 2 H.
.param vos=VOS h=H tmove=0.4n
v_inp inp 0 pwl(0 0.6 1 0.6)
v_inn inn 0 pwl(0 0.6 1 0.6)
b_sign sign 0 v = (v(inp) - v(inn) > vos) ? 1 : -1
v_hold hold 0 pwl(0 1 {tmove} 1 {tmove+10p} 0)
s_mem sign mem hold 0 sw_hold
c_mem mem 0 1p
.model sw_hold sw(vt=0.5 vh=0 ron=1 roff=1e12)
b_q q 0 v = (v(inp) - v(inn) > vos + h * v(mem)) ? 1.2 : 0
r_q q 0 1meg
.control
let hist_vcm = 0.6
let hist_vsup = 1.2
let hist_vpre = 0.05
let hist_tmove = 0.5e-9
let hist_tstep = 10e-12
let hist_tstop = 1e-9
set hist_p = v_inp
set hist_n = v_inn
set hist_out = q
let hist_lo = BLO
let hist_hi = BHI
let hist_steps = 13
let hist_first = 0
source SCRIPT
echo "after0 = $&hist_trip $&hist_ok"
let hist_first = 1
source SCRIPT
echo "after1 = $&hist_trip $&hist_ok"
.endc
.end
