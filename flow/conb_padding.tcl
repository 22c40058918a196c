# A tie cell right beside some cells breaks npc.2 in the kit's rules, so every legalization keeps one site
# free on each side of conb_1. The stages' own global padding does not override this.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
