current_design sequencer_shared

# CLOCK
set clk_period 100.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# PORTS
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $non_clock_inputs
set_load 0.02 [all_outputs]

# DERATE
# Every cell and wire is 5% slower on late paths and 5% faster on early ones.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
