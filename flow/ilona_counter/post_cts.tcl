# The SDC is read again with the tree built, so that its port delays count from the registers'
# mean clock arrival, and timing is repaired against those budgets.
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
