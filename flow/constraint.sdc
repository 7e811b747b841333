current_design namib_ctrl

# 20 MHz bench clock
create_clock -name clk -period 50.0 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# The analog side launches CMP and takes the controls on CLK edges, so a fifth of the
# period each way stands in for the comparator and level shifters.
set inputs [get_ports {EN SEL CMP POR_OK}]
set_input_delay 10.0 -clock clk $inputs
set_input_transition 1.0 $inputs
set_output_delay 10.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
