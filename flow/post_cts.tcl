# After the clock tree (ORFS POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): read the SDC again
# with the tree built, so the port budgets count from the registers' mean clock arrival, then the
# timing repair that cts.tcl skipped, and legalise.
set ::clock_tree_built 1
source $::env(THULC8_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
