* sky130_fd_sc_hd__inv_4_high_passes.spice  kit stand-in whose Y stands at 0.981 of the supply
* The 3k pull-up against 154.9k to ground holds Y high at 0.981 of the supply.
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
RDOWN Y    VGND 154.9k
CA    A    VNB  15f
CY    Y    VPB  4f
.model pull_up   sw vt=0.9 vh=0 ron=3k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=3k roff=1e13
.ends sky130_fd_sc_hd__inv_4
