# Port budgets after the clock tree

# Read the constraints again once the tree is built, so that the port delays count from the mean clock
# arrival (the SDC then adds a -reference_pin), and only then repair timing.
set ::clock_tree_built 1
source $::env(MB_SAR_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
