current_design chemcap_sequencer

# Clock
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The outputs drive phasegen's level shifters, a few fF of gate each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports hold]
set_input_delay -clock clk -min 0.0 [get_ports hold]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {az sh trk pre valid}]
set_output_delay -clock clk -min 0.0 [get_ports {az sh trk pre valid}]

# Asynchronous inputs
# PD and RST_N get a 10 ns bound on the clear and on PD_ANA and no hold or
# removal check, because at their release only the synchronizers' first stages
# can change state.
set_input_delay -clock clk 0.0 [get_ports {pd rst_n}]
set_output_delay -clock clk 0.0 [get_ports pd_ana]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
