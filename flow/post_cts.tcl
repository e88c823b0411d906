# Port delays count from the mean clock arrival once the tree is built, so the SDC is read
# again before timing repair.
set ::clock_tree_built 1
read_sdc $::env(MOUSA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
