* sky130_fd_sc_hd__inv_4_extra_pin.spice  kit stand-in with a pin Z that inv_4 lacks
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y Z
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
RZ    Z    VGND 1k
.model pull_up   sw vt=0.9 vh=0 ron=3k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=3k roff=1e13
.ends sky130_fd_sc_hd__inv_4
