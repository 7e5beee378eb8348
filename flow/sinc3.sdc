# sinc3 decimator at the 20 MHz clock
current_design sinc3

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports: a fifth of the period on each side
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n bitstream}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
