# Timing repair on the built tree

# Read the SDC again, now that the clocks are propagated, then repair and legalise.
set ::clock_tree_built 1
read_sdc $::env(TRIMOSC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
