current_design biquad_ctrl

# CLOCK
# Range H, the faster of the two clocks
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
# rng_in is asynchronous and meets a synchroniser, so its budget only bounds the wire.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_load 0.01 [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
