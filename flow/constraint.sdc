# Sequencer constraints, 20 MHz bench clock

current_design sequencer

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5 % on every cell and wire delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Panel controller inputs, launched on the same clock
set controller_inputs [get_ports {line addr_long data[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -max 10.0 -clock clk $controller_inputs
set_input_delay -min 1.0 -clock clk $controller_inputs

# Every output feeds a kit buffer on vddl and then a level shifter, which
# get 10 ns of the cycle
set_load 0.015 [all_outputs]
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n is asynchronous. At the first edge after its release every register
# but line_last loads its reset value again, because line_last still holds its
# reset value of 1. A release near an edge therefore cannot start a line, and
# we only bound the reset net.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
