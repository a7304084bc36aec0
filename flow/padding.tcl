# ==============================================================================
# padding.tcl: keeps a free site each side of conb_1
# ==============================================================================

# conb_1 beside some cells breaks the npc.2 rule of the kit's DRC deck
set_placement_padding -masters [list sky130_fd_sc_hd__conb_1] -left 1 -right 1
