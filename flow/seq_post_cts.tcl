# nevbuf_seq repair after the clock tree

# Read the constraints again with the clock propagated
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)

# Repair setup and hold, then legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
