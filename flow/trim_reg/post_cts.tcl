# Timing repair after clock tree synthesis
set ::clock_tree_built 1
source $::env(TRIM_REG_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise what the repair moved
detailed_placement
check_placement -verbose
