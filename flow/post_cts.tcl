# The SDC counts its port delays from the mean clock arrival at the registers, which only exists
# once the tree is built, so it is read again here before the timing repair.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
