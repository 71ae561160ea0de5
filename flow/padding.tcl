# A tie cell beside some cells breaks the poly rule npc.2, so every legalisation keeps a site free
# on either side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
