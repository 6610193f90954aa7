* ----------------------------------------------------------------------------
* shutcal_logic.inc: calibration logic in d_cosim
* ----------------------------------------------------------------------------
* d_cosim maps vectors MSB first:
*   din = {code_ovr[6:0], cal_ovr, ovr, rst_n, dec, clk}, dout = {ready, cal, trim[6:0]}
* Bridges and the d_cosim output delay (delay=, default 1 ns, set to 1 ps in
* each deck) are 1 ps, below the flip-flop's clk-to-Q, so the logic sees the
* old Q at an edge.
a_adc [clk qff rst_a ovr_a calovr_a c0_a c1_a c2_a c3_a c4_a c5_a c6_a]
+ [d_clk d_dec d_rst d_ovr d_calovr d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6] m_adc
.model m_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
a_cal [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_calovr d_ovr d_rst d_dec d_clk]
+ [d_ready d_cal d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] m_cal
a_dac [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_cal d_ready]
+ [ta0 ta1 ta2 ta3 ta4 ta5 ta6 cala ready] m_dac
.model m_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p input_load=1f
