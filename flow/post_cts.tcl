# Port delays count from the built tree's mean arrival, so the SDC is read again once the
# tree exists, and setup and hold are repaired here in place of the stock post-CTS repair.
set ::clock_tree_built 1
source $::env(SVF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
