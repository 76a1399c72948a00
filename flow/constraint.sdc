current_design dsm_ctrl

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# the comparator's decision is held from a few ns after clk falls until the next fall
set_input_delay -max [expr {$period / 2 + 10}] -clock clk [get_ports v]
set_input_delay -min [expr {$period / 2}] -clock clk [get_ports v]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {v en bias_ok}]

# en and bias_ok are asynchronous: they reset at once and the synchroniser releases them
set_false_path -from [get_ports {en bias_ok}]

# outputs drive the macro's transistor buffers
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
