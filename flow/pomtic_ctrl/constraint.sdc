current_design pomtic_ctrl

set clk_period 1000
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# 5 % on cells and nets
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

set inputs [get_ports {rst_n run fine osc write address[*] write_data[*]}]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# osc and the release of rst_n each enter a two-flip-flop synchroniser, so their edges have no hold bound
set_false_path -hold -from [get_ports {osc rst_n}]
