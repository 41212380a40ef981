* maj3_1.spice  stand-in of maj3_1 with X fed back: a switch C-element
* Each switch 10k, so a path is 20k. 15 fF on A and on B, 2 fF on X. C is
* left open, since the bench ties it to X.
.subckt sky130_fd_sc_hd__maj3_1 A B C VGND VNB VPB VPWR X
SUPA VPWR up   A    VGND on_high
SUPB up   X    B    VGND on_high
SDNA X    dn   VGND A    on_low
SDNB dn   VGND VGND B    on_low
CA   A    VGND 15f
CB   B    VGND 15f
CX   X    VGND 2f
.model on_high sw vt=0.9  vh=0 ron=10k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=10k roff=1e13
.ends sky130_fd_sc_hd__maj3_1
