current_design nisref_search

create_clock -name clk -period 30517.578 [get_ports clk]

# cmp settles within the comparator's 10 us delay after the code moves on a rising edge. Its earliest change is
# taken at the edge itself.
set_input_delay -clock clk -max 10000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# rst_n is asynchronous, and the two-flop synchroniser takes its release
set_false_path -from [get_ports rst_n]

set_output_delay -clock clk 0 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
