current_design kardix_trim

# 10 MHz on vddd
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# tester pins
# start, strobe and above pass two synchroniser stages and rst_n is asynchronous, so their
# delays only bound the wire into the first flops; zero minimum keeps the hold check honest
set inputs [get_ports {rst_n start strobe above}]
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# trim[5:0] into the level shifters, done to the tester
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
