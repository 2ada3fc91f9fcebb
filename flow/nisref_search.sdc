current_design nisref_search

create_clock -name clk -period 30517.578 [get_ports clk]

# RECALIBRATION DIVIDER
# The clock pin of every ripple stage after the first carries a generated clock, and the stages' outputs are data.
# Each stage's own toggle and the taps into the search registers are then timed from a clock pin through the
# clock-to-output delay. Defined on the outputs, the clocks took their source latency from one corner into every
# corner, and the divider's own hold checks read down to -8.7 ns at slow.
# Every clock is constrained at the rate of the first stage (half the clk rate), although stage k divides clk by
# 2^(k+1). In both, every edge follows a rising edge of clk, so the checks pair the same edges. At the true rates
# the edges lie up to 2 s out, where OpenSTA's single-precision times resolve only tens of nanoseconds.
# The first clock is sourced at the clk port, because OpenSTA never returned from a clock sourced at the gate.
set divider_stages [llength [get_cells divider.stage*]]
create_generated_clock -name divider_0 -source [get_ports clk] -divide_by 2 [get_pins {divider.stage[1].toggle*/CLK_N}]
for {set k 1} {$k < $divider_stages - 1} {incr k} {
  create_generated_clock -name divider_$k -source [get_pins "divider.stage\[$k\].toggle*/CLK_N"] -divide_by 1 \
    [get_pins "divider.stage\[[expr {$k + 1}]\].toggle*/CLK_N"]
}

# cmp settles within the comparator's 10 us delay after the code moves on a rising edge. Its earliest change is
# taken at the edge itself.
set_input_delay -clock clk -max 10000 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# rst_n is asynchronous, and the two-flop synchroniser takes its release
set_false_path -from [get_ports rst_n]

# recal_en and recal_sel are not synchronised, so that no register is clocked in DONE. recal_en reaches only the
# divider's clock gate, where a change next to an edge costs the interval at most one count. recal_sel selects the
# divider's tap straight into the wake-up, so it is set while rst_n is low and held.
set_false_path -from [get_ports {recal_en recal_sel*}]

# load, load_search and code_in are straps like recal_sel, taken once at the end of WAIT
set_false_path -from [get_ports {load load_search code_in*}]

set_output_delay -clock clk 0 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
