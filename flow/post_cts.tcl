# ==============================================================================
# post_cts.tcl    timing repair on the built clock tree
# ==============================================================================

# The stage has dropped SDC_FILE by now, so the constraints come in as TRIM_SDC.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
