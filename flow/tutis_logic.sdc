current_design tutis_logic

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# the comparator latches on the falling edge and resolves within 25 ns
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports cmp]

set_input_delay -clock clk -max 20.0 [get_ports {en rst_n diff ratiometric}]
set_input_delay -clock clk -min 1.0 [get_ports {en rst_n diff ratiometric}]

# the clock guard clears a few ns after the rising edge that raises rst, and sets only with the clock stopped
set_input_delay -clock clk -max 20.0 [get_ports clk_lost]
set_input_delay -clock clk -min 1.0 [get_ports clk_lost]

set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
