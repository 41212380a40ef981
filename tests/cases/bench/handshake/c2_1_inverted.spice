* c2_1_inverted.spice  switch C-element whose output has the opposite sense
* Y is pulled down while both inputs are high and up while both are low.
.subckt c2_1 A B Y VGND VPWR
SDNA Y    dn   A    VGND on_high
SDNB dn   VGND B    VGND on_high
SUPA VPWR up   VGND A    on_low
SUPB up   Y    VGND B    on_low
CA   A    VGND 10f
CB   B    VGND 10f
CY   Y    VGND 1f
.model on_high sw vt=0.9  vh=0 ron=5k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=5k roff=1e13
.ends c2_1
