# ------------------------------------------------------------------------------
# pre_detail_route.tcl  ·  fill cells ahead of the detailed router
# ------------------------------------------------------------------------------

# Fill goes in before detailed routing so that the router sees it. The stock
# fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
