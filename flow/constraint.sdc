current_design sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]  ;# level shifter input and its line

# The sequencer has no reset synchronizer, so rst_n must be released by a register on clk.
# Its release is timed as an input, which gives the recovery and removal checks.
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
