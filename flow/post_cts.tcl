# Timing repair after the clock tree

# Reload the constraints on the built tree
# The flow has dropped SDC_FILE by this step, so the path is taken from this script's folder.
set ::clock_tree_built 1
read_sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
