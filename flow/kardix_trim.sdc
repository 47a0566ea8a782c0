current_design kardix_trim

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# tester pins are synchronised inside, so a fifth of the period is a loose budget
set inputs [list [get_ports rst_n] [get_ports start] [get_ports strobe] [get_ports above]]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
