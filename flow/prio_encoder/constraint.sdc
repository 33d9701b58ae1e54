# prio_encoder constraints

current_design prio_encoder

# 250 Msearch/s
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate 5% for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The MLSA latches close at the falling edge of SE, 1.8 ns into the cycle, and the match vector must
# be valid 2.0 ns after the clock edge. search, rst_n and the outputs belong to
# registered logic on the same clock.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 2.0 $inputs
# The MLSA's following latch clears a line that matched before at the next SE rise, so match[i] moves
# early in the cycle. At fast on the schematic row it leaves 10 % of its swing 0.278 ns after the clock
# edge and crosses mid-supply at 0.324 ns (search bench, run s1_fast), later than this minimum.
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 1.5 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
