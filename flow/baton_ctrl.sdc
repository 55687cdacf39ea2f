# baton_ctrl constraints

current_design baton_ctrl

# Constrain the clock at 80 ns, 14 % under a chip clock of 10.7 MHz (93.5 ns), to
# cover the chip clock's spread and its duty cycle on the half-cycle decision path.
create_clock -name clk -period 80.0 [get_ports clk]

# Keep hold uncertainty small, because the propagated tree already gives the skew
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a kit buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start chop fine d}]

# Load the outputs with a kit buffer and its wire
set_load 0.02 [all_outputs]

# Budget the comparator decision from the strobing rising edge. The register
# that takes d is clocked on the falling edge, so the path has half a period.
set_input_delay -clock clk -max 10.0 [get_ports d]
set_input_delay -clock clk -min 1.0 [get_ports d]

# Give the synchronised control inputs a fifth of the period
set_input_delay -clock clk -max 16.0 [get_ports {rst_n start chop fine}]
set_input_delay -clock clk -min 1.0 [get_ports {rst_n start chop fine}]

# Leave a fifth of the period to the stimulus and the arrays
set_output_delay -clock clk -max 16.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
