# timing repair after the clock tree

# Read the SDC again so that the port delays follow the built tree.
set ::clock_tree_built 1
source $::env(CAL_SDC_FILE)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
