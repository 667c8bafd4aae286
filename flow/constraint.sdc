# Trim logic constraints

current_design trimosc_trim

# Clocks
set ref_period 30517.578
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# Time clk_osc at 60 kHz, above its fastest real frequency (code 127 at the fast corner, about 55 kHz).
create_clock -name clk_osc -period 16666.667 [get_ports clk_osc]

# Each crossing passes a two-flop synchroniser, or is read only after a synchronised toggle,
# so the two clocks are timed apart.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_osc]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers, loads and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Ports on the reference clock
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk_ref -max [expr {0.2 * $ref_period}] $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
