# timing repair against the built tree
# SDC_FILE is no longer set at this step, so the constraints come in as DESIGN_SDC.
set ::clock_tree_built 1
read_sdc $::env(DESIGN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
