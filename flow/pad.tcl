# ----------------------------------------------------------------------
# pad.tcl  one site either side of each tie cell before a legalisation
# ----------------------------------------------------------------------
# sky130_fd_sc_hd__conb_1 beside some cells breaks the kit's npc.2 rule
# ('signoff help closing'). Padding lives in the detailed placer of one
# session, so each step that legalises sources this first.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
