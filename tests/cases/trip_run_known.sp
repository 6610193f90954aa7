known-answer case for benches/trip_run.ctl
* An ideal comparator with a trip point of VOS (substituted by the test)
* stands in for the IP: q is vsup when inp - inn > VOS. The bisection must
* find VOS within its resolution, leave no stop behind for the next
* transient, and keep the deck's saved vectors.
.param vos=VOS
v_inp inp 0 pwl(0 0.6 1 0.6)
v_inn inn 0 pwl(0 0.6 1 0.6)
b_q q 0 v = (v(inp) - v(inn) > vos) ? 1.2 : 0
r_q q 0 1meg
.save v(q)
.control
let bis_lo = BLO
let bis_hi = BHI
let bis_steps = 13
let bis_vcm = 0.6
let bis_vsup = 1.2
let bis_tstep = 0.1e-9
let bis_tclk0 = 1e-9
let bis_tper = 4e-9
set bis_keep = ( v(q) )
set bis_p = v_inp
set bis_n = v_inn
set bis_out = q
source SCRIPT
echo "trip_v = $&bis_trip"
echo "ok = $&bis_ok"
tran 0.1e-9 20e-9
let n = length(time)
let t_end = time[n - 1]
echo "next_end = $&t_end"
display
.endc
.end
