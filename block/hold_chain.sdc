set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# direct Q to D paths meet hold by themselves; the hold uncertainty makes repair insert hold cells
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.6 [get_clocks clk]

set inputs [list [get_ports din] [get_ports rst_n]]
set_input_delay 1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk [get_ports dout]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.005 [all_outputs]
