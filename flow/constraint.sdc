# Self-test controller constraints

current_design selftest

# Define the core clock
set clk_period 20.0
set clk_port [get_ports clk]
create_clock -name core_clock -period $clk_period $clk_port
set_clock_uncertainty -setup 0.2 [get_clocks core_clock]
set_clock_uncertainty -hold 0.05 [get_clocks core_clock]

# Budget a fifth of the period outside the block on each side
set io_share 0.2
set io_delay [expr {$clk_period * $io_share}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock core_clock $inputs
set_output_delay $io_delay -clock core_clock [all_outputs]

# Leave gate_n untimed
# GATE_N changes with no relation to the clock and only the two-flop synchroniser reads it, so
# its path is false. The flow's timing script accepts the synchroniser's first flop as the one
# unconstrained endpoint behind each port in asynchronous_inputs.
set asynchronous_inputs [get_ports gate_n]
set_false_path -from $asynchronous_inputs

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Hold the fanout limit of the kit's Liberty
set_max_fanout 8 [current_design]

# Time with the 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
