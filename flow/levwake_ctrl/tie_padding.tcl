# conb_1 next to some cells breaks the npc spacing rule (npc.2), which the router does not check
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
