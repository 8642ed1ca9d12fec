current_design trim_engine

# CLOCK
set period 39.0625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The SR latch changes cmp within 5 ns of the comparator's rising edge.
# The other inputs come from macro pins and get a quarter of the period.
set pin_inputs [get_ports {rst_n start load code_in[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $pin_inputs
set_input_delay -clock clk -max [expr {0.25 * $period}] $pin_inputs
set_input_delay -clock clk -min 0.5 $pin_inputs

set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# OUTPUTS
# The shift register takes tap_force on the falling edge, so every output
# must settle within the first half of the period.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
