* c2_2.spice  C-element of ideal switches with known parts
* Each switch 2.5k, so a path is 5k. 10 fF on A and on B, 2 fF on Y. It has
* no hold path, so Y floats between the handshake's edges.
.subckt c2_2 A B Y VGND VPWR
SUPA VPWR up   A    VGND on_high
SUPB up   Y    B    VGND on_high
SDNA Y    dn   VGND A    on_low
SDNB dn   VGND VGND B    on_low
CA   A    VGND 10f
CB   B    VGND 10f
CY   Y    VGND 2f
.model on_high sw vt=0.9  vh=0 ron=2.5k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=2.5k roff=1e13
.ends c2_2
