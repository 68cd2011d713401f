current_design bitsill_ctrl

# the channel's 125 kHz clock
set clk_period 8000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 1 [get_clocks clk]

# bs settles during PH1 and the level shifters load every port
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [delete_from_list [all_inputs] [get_ports clk]]
