* c2_2_weak_pull_up.spice  switch C-element whose pull-up fights 15k to ground
* The 5k pull-up against 15k settles Y at 0.75 of the supply.
.subckt c2_2 A B Y VGND VPWR
SUPA  VPWR up   A    VGND on_high
SUPB  up   Y    B    VGND on_high
SDNA  Y    dn   VGND A    on_low
SDNB  dn   VGND VGND B    on_low
RDOWN Y    VGND 15k
CA    A    VGND 8f
CB    B    VGND 8f
CY    Y    VGND 2.5f
.model on_high sw vt=0.9  vh=0 ron=2.5k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=5k   roff=1e13
.ends c2_2
