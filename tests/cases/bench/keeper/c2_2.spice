* c2_2.spice  C-element of ideal switches with known parts
* Pull-up two 2.5k switches in series, pull-down two 5k. 8 fF on A and on B,
* 2.5 fF on Y. Like the c2_1 stand-in it has no keeper.
.subckt c2_2 A B Y VGND VPWR
SUPA  VPWR up   A    VGND on_high
SUPB  up   Y    B    VGND on_high
SDNA  Y    dn   VGND A    on_low
SDNB  dn   VGND VGND B    on_low
CA    A    VGND 8f
CB    B    VGND 8f
CY    Y    VGND 2.5f
RLEAK VPWR VGND 1g
.model on_high sw vt=0.9  vh=0 ron=2.5k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=5k   roff=1e13
.ends c2_2
