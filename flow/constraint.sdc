# Amris trim register constraints

current_design amris_trim_reg

# shift clock, 10 MHz at most
set clk_period 100.0
create_clock -name sclk -period $clk_period [get_ports sclk]

# 5% on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester inputs
# The tester changes sdi, load and rst_n between 5% and 30% of a period after the rising edge of sclk.
set inputs [get_ports {sdi load rst_n}]
set_input_delay -clock sclk -max [expr {0.30 * $clk_period}] $inputs
set_input_delay -clock sclk -min [expr {0.05 * $clk_period}] $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# readback to the tester
# The tester needs sdo 30% of a period before the next rising edge, through 50 fF of route to its pad.
set_output_delay -clock sclk -max [expr {0.30 * $clk_period}] [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]
set_load 0.05 [get_ports sdo]

# code to the level shifters
# Nothing samples trim, so it is only held to settle within half a period of the load edge. Each bit drives
# about 15 fF of level-shifter gates and its route.
set_output_delay -clock sclk -max [expr {0.50 * $clk_period}] [get_ports {trim[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {trim[*]}]
set_load 0.02 [get_ports {trim[*]}]
