# Port delays count from the mean clock arrival, which exists only now: read the SDC again before repair.
set ::clock_tree_built 1
source $::env(TOWPATH_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
