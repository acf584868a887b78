# Timing repair after the clock tree

# Read the constraints again, so that port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(TAFFRAIL_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
