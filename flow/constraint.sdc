# sequencer constraints

current_design seq

# 16 MHz clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation, early and late
set derate_pct 5.0
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# input budgets
# Every input but CLK is asynchronous and enters through a two-flop
# synchroniser, so its paths into the registers are false. PD also starts
# the weak header step at once, through the gate to HW_EN, which is held to
# 2 ns.
set async_inputs [get_ports {pd pdone rr wr ra wa}]
set_input_delay 0 -clock clk $async_inputs
set_false_path -from $async_inputs -to [all_registers -data_pins]
set_max_delay 2.0 -from [get_ports pd] -to [get_ports hw_en]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $async_inputs

# output budgets
# The outputs go to the header's gate drivers, the controller, the clamps
# and the client: a fifth of the period for each, and 10 fF of pin and wire.
# HW_EN has no budget of its own: its path from PD is held by the 2 ns above.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_output_delay -max 0 -clock clk [get_ports hw_en]
set_load 0.010 [all_outputs]
