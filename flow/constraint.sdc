# Trim logic constraints

current_design trimosc_trim

# Clocks
set ref_period 30517.578
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# Time clk_osc at 60 kHz, above its fastest real frequency (code 127 at the fast corner, about 55 kHz).
create_clock -name clk_osc -period 16666.667 [get_ports clk_osc]

# Clock crossings
# Each crossing passes a two-flop synchroniser, except the edge count, whose verdict flops load only after
# the synchronised close toggle, at least one period of each clock after the count's last change. Every
# crossing is held to one clk_osc period of data path and has no hold check. OpenSTA has no -datapath_only,
# and -ignore_clock_latency is its counterpart.
set crossing_delay 16666.667
set_max_delay -ignore_clock_latency -from [get_clocks clk_osc] -to [get_clocks clk_ref] $crossing_delay
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_osc] $crossing_delay
set_false_path -hold -from [get_clocks clk_osc] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_osc]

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
