# ----------------------------------------------------------------------------
# shutcal_cal.sdc: timing constraints of the calibration logic
# ----------------------------------------------------------------------------
source $::env(CLOCK_ARRIVAL_TCL)

# ---- Clock -----------------------------------------------------------------
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# ---- Derate ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports -----------------------------------------------------------------
# dec comes from the comparator's output flip-flop and rst_n from the column's
# reset synchroniser, both on clk. Half the period is left beyond the outputs
# because the trim buffers and switches must settle before the next decision.
set inputs  [get_ports {dec rst_n}]
set outputs [get_ports {trim[*] cal ready}]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q $inputs
set_load 0.010 $outputs

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 1.00 $inputs
set_input_delay  {*}$outside -min 0.10 $inputs
set_output_delay {*}$outside -max 2.00 $outputs
set_output_delay {*}$outside -min 0.00 $outputs
