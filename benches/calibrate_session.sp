* shutcal calibrate session: the circuit of one calibration run.
* benches/calibrate.py writes the run's deck from this file: title, the
* corner's model header and cell netlist, this circuit with $ROOT filled in,
* then the control block of the session. Sources it alters:
*   v_vdd, v_vddb  supply: DC for the trip-point runs, a ramp for power-up
*   v_inp, v_inn   signal (normal-mode trip points at the pins)
*   v_cmp, v_cmn   calibration references; in the power-up run, the seeded
*                  input-referred noise on vcmp - vcmn, one value a period
*   v_rst, v_ovr, v_calovr, v_c0 .. v_c6   reset and the wrapper's override
* The override sources are PWL and step from 0 to their level 10 ps into each
* transient: d_cosim starts every transient with its inputs at 0 and hears only
* the inputs that change (notes: cosim-inputs-at-tran-start).
.include $ROOT/cells/shutcal.spice
.include $ROOT/benches/shutcal_fixture.inc
.include $ROOT/benches/shutcal_logic.inc
.model m_cal d_cosim simulation="$ROOT/build/shutcal_cal_cosim.so" delay=1e-12
.param vstart={vdd} tramp=10n tper=4n tclk0=1n
v_inp inps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_inn inns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmp cmps 0 pwl(0 {vdd/2} 1 {vdd/2})
v_cmn cmns 0 pwl(0 {vdd/2} 1 {vdd/2})
v_rst rst_a 0 pwl(0 0 1 0)
v_ovr ovr_a 0 pwl(0 0 1 0)
v_calovr calovr_a 0 pwl(0 0 1 0)
v_c0 c0_a 0 pwl(0 0 1 0)
v_c1 c1_a 0 pwl(0 0 1 0)
v_c2 c2_a 0 pwl(0 0 1 0)
v_c3 c3_a 0 pwl(0 0 1 0)
v_c4 c4_a 0 pwl(0 0 1 0)
v_c5 c5_a 0 pwl(0 0 1 0)
v_c6 c6_a 0 pwl(0 0 1 0)
.option method=gear reltol=1e-4
.save v(clk) v(q) v(ready) v(cala) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6)
