* sky130_fd_sc_hd__inv_4.spice  kit inverter of ideal switches with known parts
* Pull-up 3k, pull-down 3k. 15 fF on A and 4 fF on Y, both to the body pins,
* which float unless the bench wires them.
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
CA    A    VNB  15f
CY    Y    VPB  4f
.model pull_up   sw vt=0.9 vh=0 ron=3k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=3k roff=1e13
.ends sky130_fd_sc_hd__inv_4
