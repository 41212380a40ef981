* swinv_1.spice  inverter of ideal switches with known parts
* Pull-up 20k, pull-down 10k, 2 fF on A and 1 Gohm between the rails.
.subckt swinv_1 A Y VGND VPWR
SUP   VPWR Y VPWR A pull_up
SDOWN Y VGND A VGND pull_down
CIN   A VGND 2f
RLEAK VPWR VGND 1g
.model pull_up   sw vt=0.9 vh=0 ron=20k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=10k roff=1e13
.ends swinv_1
