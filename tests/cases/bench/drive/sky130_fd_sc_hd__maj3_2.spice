* sky130_fd_sc_hd__maj3_2.spice  stand-in of maj3_2 with X fed back
* Each switch 6k, so a path is 12k. 9 fF on A and on B, 3 fF on X. C is
* left open, since the bench ties it to X.
.subckt sky130_fd_sc_hd__maj3_2 A B C VGND VNB VPB VPWR X
SUPA VPWR up   A    VGND on_high
SUPB up   X    B    VGND on_high
SDNA X    dn   VGND A    on_low
SDNB dn   VGND VGND B    on_low
CA   A    VGND 9f
CB   B    VGND 9f
CX   X    VGND 3f
.model on_high sw vt=0.9  vh=0 ron=6k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=6k roff=1e13
.ends sky130_fd_sc_hd__maj3_2
