# REPAIR ON THE BUILT TREE
# The SDC's port budgets follow the tree, and its loads are timed right only with the parasitics estimated
# again after it.
set ::clock_tree_built 1
source $::env(KLARIT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
