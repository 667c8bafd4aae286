# Routed trim logic timing

set results $::env(TRIMOSC_RESULTS)
set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Read both corners and the routed design
define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(TRIMOSC_SDC)
set_propagated_clock [all_clocks]

# Extracted wiring from the finished layout, the same at both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# Report each corner
foreach corner {slow fast} {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "timing: %s setup_slack_ns %.3f hold_slack_ns %.3f" $corner $setup $hold]
}

# Keep the worst paths of each corner in the log
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}
