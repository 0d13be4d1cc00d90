current_design keihold_seq

# CLOCK
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The clock comes from the bench through a bridge with 100 ps edges. start, tm and rst_n come from outside and
# hi and lo from the comparator, and each is given the first fifth of a cycle to settle. The core reads the
# outputs through its own buffers, and they are given the last fifth.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_transition 0.1 [get_ports clk]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.010 $outputs
