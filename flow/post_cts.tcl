# Timing repair after the clock tree, with the ripple clocks in place

set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC_FILE)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
