* inv_1.spice  stand-in of the kit inv_1 driver, ideal switches of 4k
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
.model pull_up   sw vt=0.9 vh=0 ron=4k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=4k roff=1e13
.ends sky130_fd_sc_hd__inv_1
