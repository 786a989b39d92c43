# At code 3 the four programmable delays take about 10.8 ns at the slow corner, so the 14 ns clock leaves room
# for upd_dly4_1 ahead of them, the input delay and setup at every code.
set clk_period 14.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [list [get_ports din] [get_ports rst_n]]
set_input_delay 1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk [get_ports {tap_q[*] dout any_q}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.005 [all_outputs]

# the selects are static; the flow times code 3, the longest, and the block report times every code
set_case_analysis 1 [get_ports {sel[0]}]
set_case_analysis 1 [get_ports {sel[1]}]
