# ------------------------------------------------------------------------------
# post_cts.tcl  ·  port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

# The SDC is read again so that the port delays count from the clock's mean
# arrival at the registers, which is why the stock repair in this step is skipped.
set ::clock_tree_built 1
source $::env(FURL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
