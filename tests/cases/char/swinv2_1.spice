* swinv2_1.spice  two inverters of ideal switches on one input, outputs Y and Z
* Pull-up 20k and pull-down 10k on each output, 2 fF on A and 1 Gohm between the rails.
.subckt swinv2_1 A Y Z VGND VPWR
SUPY   VPWR Y VPWR A pull_up
SDOWNY Y VGND A VGND pull_down
SUPZ   VPWR Z VPWR A pull_up
SDOWNZ Z VGND A VGND pull_down
CIN    A VGND 2f
RLEAK  VPWR VGND 1g
.model pull_up   sw vt=0.9 vh=0 ron=20k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=10k roff=1e13
.ends swinv2_1
