shutcal noise: input-referred noise of stage 1, an estimate from .noise
* ----------------------------------------------------------------------------
* noise.sp: input-referred noise estimate of stage 1
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so a copy of stage 1 is frozen mid-integration for .noise and
* the post script applies the integration window (notes/bench-methods.md).
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
* the frozen copy of stage 1 is its schematic (its devices' noise); where the
* core is simulated from its schematic, this repeats the same subcircuit and
* ngspice keeps the first
.include $ROOT/cells/shutcal_input.spice
.param vstart={vdd} tramp=10p tper=4n tclk0=0.5n fstop=200G
.csparam vsup={vdd} tper={tper} tclk0={tclk0} fstop={fstop}

v_inp inps 0 {vdd/2}
v_inn inns 0 {vdd/2}
v_cmp cmps 0 {vdd/2}
v_cmn cmns 0 {vdd/2}

* code 64
v_ta0 ta0 0 0
v_ta1 ta1 0 0
v_ta2 ta2 0 0
v_ta3 ta3 0 0
v_ta4 ta4 0 0
v_ta5 ta5 0 0
v_ta6 ta6 0 {vdd}
v_cala cala 0 0

* stage 1 frozen mid-integration
v_nvdd nvdd 0 {vdd}
v_ncm  ncm  0 {vdd/2}
v_nd   nd   0 dc 0 ac 1
e_ninp nin  ncm nd 0 0.5
e_ninn ninn ncm nd 0 -0.5
r_ninp nin  ninp_pin 1k noisy=0
r_ninn ninn ninn_pin 1k noisy=0
x_nsw ninp_pin ninn_pin ncm ncm 0 nxp nxn nvdd 0 shutcal_tgsw
x_nst nxp nxn ndip ndin nvdd nvdd 0 shutcal_input
v_ndip ndip_s 0 {0.8*vdd}
v_ndin ndin_s 0 {0.8*vdd}
v_sdip ndip_s ndip 0
v_sdin ndin_s ndin 0

* nout = differential drain current, 1 V per A
h_p np   0  v_sdip 1
h_n nout np v_sdin -1

.option method=gear reltol=1e-4
.save v(clk) v(x_dut.xco.dip) v(x_dut.xco.din) v(x_dut.ck)
.control
set wr_singlescale
set wr_vecnames
setplot const
echo "vdd $&vsup" > plan.txt
echo "tper $&tper" >> plan.txt
echo "tclk0 $&tclk0" >> plan.txt
echo "fstop $&fstop" >> plan.txt
let tstop = tclk0 + tper
* 40 ps cap: noise_mv of a 5 ps cap to 0.0001 mV and the window to 1.1 ps
* (notes/ci-time.md)
tran 40p $&tstop
wrdata integ v(x_dut.ck) v(x_dut.xco.dip) v(x_dut.xco.din)

save all
noise v(nout) v_nd dec 20 1k $&fstop
setplot noise1
wrdata density onoise_spectrum inoise_spectrum

* pair current at the frozen operating point, for I/gm
setplot const
let ipair = 0
op
let const.ipair = abs(v_sdip#branch)
setplot const
echo "ipair $&ipair" >> plan.txt
.endc
.end
