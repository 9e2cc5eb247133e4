# Timing repair after the clock tree
set ::clock_tree_built 1
read_sdc $::env(REGS_SDC_FILE)
repair_timing_helper

# Legalize the repaired cells
detailed_placement
check_placement -verbose
