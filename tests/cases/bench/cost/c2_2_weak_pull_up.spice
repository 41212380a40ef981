* c2_2_weak_pull_up.spice  switch C-element whose pull-up reaches 0.75 of the supply
* The pull-up draws from a 1k over 3k divider, so Y rises to 1.35 V and is
* left there while it floats.
.subckt c2_2 A B Y VGND VPWR
RTOP  VPWR weak 1k
RBOT  weak VGND 3k
SUPA  weak up   A    VGND on_high
SUPB  up   Y    B    VGND on_high
SDNA  Y    dn   VGND A    on_low
SDNB  dn   VGND VGND B    on_low
CA    A    VGND 10f
CB    B    VGND 10f
CY    Y    VGND 2f
.model on_high sw vt=0.9  vh=0 ron=2.5k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=2.5k roff=1e13
.ends c2_2
