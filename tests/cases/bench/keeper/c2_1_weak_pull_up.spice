* c2_1_weak_pull_up.spice  switch C-element whose pull-up fights 30k to ground
* The 10k pull-up against 30k settles Y at 0.75 of the supply.
.subckt c2_1 A B Y VGND VPWR
SUPA  VPWR up   A    VGND on_high
SUPB  up   Y    B    VGND on_high
SDNA  Y    dn   VGND A    on_low
SDNB  dn   VGND VGND B    on_low
RDOWN Y    VGND 30k
CA    A    VGND 5f
CB    B    VGND 5f
CY    Y    VGND 1.25f
.model on_high sw vt=0.9  vh=0 ron=5k  roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=10k roff=1e13
.ends c2_1
