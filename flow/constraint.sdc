current_design sequencer

# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]  ;# level shifter input and its line

# rst_n reaches only the reset synchronizer's two flip-flops, whose release is their own.
# It is still timed as an input on clk, which gives their recovery and removal checks.
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
