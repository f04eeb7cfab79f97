# Timing repair after the clock tree, in place of the flow's own. The
# constraints are read again with the tree built, so repair works on the
# propagated clocks at both corners.
set ::clock_tree_built 1
read_sdc $::env(TOUWAVE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
