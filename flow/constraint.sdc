current_design demwake_seq

# CLOCK
set clk_period 195.3125
create_clock -name p1 -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
# pd and rst drive a few small inverters in the analog blocks and valid leaves the macro.
# We assume 20 fF on each, wire included.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OUTPUTS
# The outputs move on the rise of p1 and must settle before its fall, where the analog blocks sample.
# A tenth of the period is kept for their own buffers, which leaves 0.4 periods (78 ns).
set_output_delay -clock p1 -max [expr {0.6 * $clk_period}] [all_outputs]
set_output_delay -clock p1 -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and rst_n clear every flop at once and carry no input delay. On release only enable_sync can
# see them change near an edge, because every later flop holds its reset value as data until pd
# falls, so no hold or removal check applies. The bound keeps the release well inside one cycle.
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
