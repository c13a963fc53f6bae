# ------------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper

source [file join [file dirname [info script]] tie_padding.tcl]
detailed_placement
check_placement -verbose
