# Trim search constraints

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads of the 1.2 V neighbours
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Inputs with a fifth of the period
set inputs [get_ports {rst_n osc start load code_in[*]}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

# osc, start, load and rst_n are asynchronous and enter through synchronisers, and code_in is
# taken two to four cycles after load rises and held until then, so none of them has a hold requirement
set_false_path -hold -from $inputs

# Outputs with a fifth of the period
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
