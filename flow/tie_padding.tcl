# ------------------------------------------------------------------------------
# tie_padding.tcl    placement room around the tie cells
# ------------------------------------------------------------------------------

set_placement_padding -masters [list sky130_fd_sc_hd__conb_1] -left 1 -right 1
