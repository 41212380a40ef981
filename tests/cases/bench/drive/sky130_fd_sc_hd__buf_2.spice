* sky130_fd_sc_hd__buf_2.spice  kit buffer of ideal switches with known parts
* Pull-up 4k, pull-down 4k. 3 fF on A, 3 fF on X.
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
SUP   VPWR X    A    VGND on_high
SDOWN X    VGND VGND A    on_low
CA    A    VNB  3f
CX    X    VNB  3f
.model on_high sw vt=0.9  vh=0 ron=4k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=4k roff=1e13
.ends sky130_fd_sc_hd__buf_2
