current_design dhalo_logic

# CLOCK

create_clock -name clk -period 3.906 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# DERATES

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORTS

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparators' SR latches switch 0.2 to 1.2 ns after the clock edge.
set_input_delay -clock clk -max 1.2 [get_ports {d[*]}]
set_input_delay -clock clk -min 0.2 [get_ports {d[*]}]

set_output_delay -clock clk -max 0.8 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asynchronous and is released through the reset synchronizer, so
# only its wire delay is bounded.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
