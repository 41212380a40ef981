* sky130_fd_sc_hd__inv_1.spice  stand-in driver of ideal switches
* Pull-up 6k, pull-down 3k, no capacitance of its own.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
.model pull_up   sw vt=0.9 vh=0 ron=6k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=3k roff=1e13
.ends sky130_fd_sc_hd__inv_1
