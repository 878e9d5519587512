# sequencer at the 48 MHz clock of the 3 MS/s mode
current_design sequencer

set clk_period 20.833
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# neighbours
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# The registers and their neighbours change on the falling edge, so port delays count from it.
set inputs [delete_from_list [all_inputs] [get_ports {clk decision}]]
set_input_delay -clock clk -clock_fall -max [expr {0.25 * $clk_period}] $inputs
set_input_delay -clock clk -clock_fall -min 0.5 $inputs
set_output_delay -clock clk -clock_fall -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# The comparator resolves after the rising edge in the middle of a clock, so decision has half a period.
set_input_delay -clock clk -max [expr {0.25 * $clk_period}] [get_ports decision]
set_input_delay -clock clk -min 0.5 [get_ports decision]
