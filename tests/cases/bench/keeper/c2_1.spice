* c2_1.spice  C-element of ideal switches with known parts
* Pull-up two 5k switches in series, pull-down two 10k. 5 fF on A and on B,
* 1.25 fF on Y. It has no keeper, because the bench moves both inputs
* together and Y is never left floating.
.subckt c2_1 A B Y VGND VPWR
SUPA  VPWR up   A    VGND on_high
SUPB  up   Y    B    VGND on_high
SDNA  Y    dn   VGND A    on_low
SDNB  dn   VGND VGND B    on_low
CA    A    VGND 5f
CB    B    VGND 5f
CY    Y    VGND 1.25f
RLEAK VPWR VGND 1g
.model on_high sw vt=0.9  vh=0 ron=5k  roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=10k roff=1e13
.ends c2_1
