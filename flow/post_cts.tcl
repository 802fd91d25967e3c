# The SDC is read again on the built tree, so that port delays count from
# the mean clock arrival before timing is repaired. SDC_FILE is unset by
# this step, hence RICHOLD_SDC.
set ::clock_tree_built 1
source $::env(RICHOLD_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
