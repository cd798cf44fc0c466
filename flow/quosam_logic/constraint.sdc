current_design quosam_logic

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The comparators decide on the rising edge and their q is valid 2.3 ns later at slow_cold,
# while every register samples on the falling edge, so therm counts from the rising edge.
set_input_delay -clock clk -max 5.0 [get_ports {therm[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {therm[*]}]

# rst_n is timed as if released by the same rising edge, for recovery and removal.
set_input_delay -clock clk -max 5.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# OUTPUTS
# The reader is taken to sample on the same falling edge, the tightest case for hold.
set_output_delay -clock clk -clock_fall -max 10.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
