# Decoder constraints

source /opt/signoff/sdc.tcl

# Update clock, 250 MHz
set clk_period 4.0
create_clock -name upd_clk -period $clk_period [get_ports upd_clk]
set_clock_uncertainty -setup 0.10 [get_clocks upd_clk]
set_clock_uncertainty -hold 0.05 [get_clocks upd_clk]

# Derate cells and nets by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The decoder sits beside the mixers core, so each segment output drives only the first inverter of its slice
# driver (about 1.4 fF) through a short wire, taken as 10 fF in all.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets against the mean clock arrival at the registers
# CODE comes from the logic outside the IP on UPD_CLK, and RST_N is released there on the same clock,
# so both get 40% of the period and the reset's recovery and removal are timed.
# The outputs leave 1 ns for the wire into the mixers core and the slice drivers.
set outside [at_mean_arrival upd_clk]
set inputs [get_ports {code[*] rst_n}]
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
