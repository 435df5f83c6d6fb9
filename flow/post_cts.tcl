# port budgets follow the built tree, so the constraints are read again before timing repair
set ::clock_tree_built 1
source $::env(DAC_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper

source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
