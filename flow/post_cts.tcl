# Port budgets on the built tree, then the timing repair

# The SDC measures the tree only once this is set
set ::clock_tree_built 1
source $::env(NCO_SDC)

# Loads set by the SDC count only after the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
