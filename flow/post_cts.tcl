# Repair after the clock tree

# Read the constraints with the propagated clock
# SDC_FILE is unset at this stage, so config.mk passes the path as LOGIC_SDC.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
