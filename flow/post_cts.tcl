# Timing repair after the clock tree, in place of the stock flow's own

# The SDC is read again with the tree built, so that the port delays refer to the
# tree's mean arrival before the flow repairs setup and hold.
set ::clock_tree_built 1
source $::env(NAKIVA_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
