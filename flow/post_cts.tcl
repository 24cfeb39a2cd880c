# Timing repair once the clock tree is built

# Read the SDC again, so that its port delays count from the built tree
set ::clock_tree_built 1
source $::env(PLL_LOGIC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
