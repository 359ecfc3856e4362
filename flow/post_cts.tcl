# Timing repair after the clock tree

# The stock cts stage skips its repair (SKIP_CTS_REPAIR_TIMING), so that the port budgets
# are first taken again against the built tree.
set ::clock_tree_built 1
source $::env(PUKARI_CAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
