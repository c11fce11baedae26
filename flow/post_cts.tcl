# ----------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock tree is built
# ----------------------------------------------------------------------
# The flow runs this after clock tree synthesis, with its own repair
# skipped (SKIP_CTS_REPAIR_TIMING = 1). The SDC is read again with the
# tree built, so the clock is propagated, and the stock repair then works
# on both corners (CORNERS = slow fast). SDC_FILE is unset by this step,
# so the path comes as ILCM_SDC_FILE.

set ::clock_tree_built 1
source $::env(ILCM_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
source $::env(ILCM_PAD_TCL)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
