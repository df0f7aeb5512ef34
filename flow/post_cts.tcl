# Repair after the clock tree, at both corners, with the clocks propagated
set ::clock_tree_built 1
source $::env(LEMCLK_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
