# rota_ring constraints

# CLK_ROT at its 2 MHz maximum
set clk_period 500.0
create_clock -name clk_rot -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk_rot]
set_clock_uncertainty -hold 0.1 [get_clocks clk_rot]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive every input from a kit buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# Load each EN with a kit buffer and its wire
# The sg13g2_buf_2 input is 2.6 fF, and the rest allows for about 50 um of wire to the analog block.
set_load 0.010 [all_outputs]

# Time the test pins against CLK_ROT
# The tester moves TEST_FREEZE and TEST_SEL at most 100 ns after a rising edge, and may move
# them at the edge itself.
set test_inputs [get_ports {freeze sel[*]}]
set_input_delay -clock clk_rot -max 100.0 $test_inputs
set_input_delay -clock clk_rot -min 0.0 $test_inputs

# Bound the asynchronous reset
# RST_N arrives at any time, and the two-flop synchronizer absorbs its release, so only its
# delay to the synchronizer's clear pins is bounded.
set_input_delay -clock clk_rot 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Settle EN well ahead of the next edge
# The buffer's crossfade starts on an EN edge and lasts about 50 ns, so EN must be settled
# 100 ns before the next rising edge.
set_output_delay -clock clk_rot -max 100.0 [all_outputs]

# Leave EN out of the hold check
# The buffer takes EN with no clock of its own, so an EN edge that follows CLK_ROT early
# can't be missed. Hold is checked on the flops alone, the test pins' path to the count included.
set_false_path -hold -to [all_outputs]
