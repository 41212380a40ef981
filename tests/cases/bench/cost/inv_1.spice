* inv_1.spice  inverter of ideal switches with known parts
* Pull-up 10k, pull-down 5k. 5 fF on A, 1.25 fF on Y.
.subckt inv_1 A Y VGND VPWR
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
CA    A    VGND 5f
CY    Y    VGND 1.25f
.model pull_up   sw vt=0.9 vh=0 ron=10k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=5k  roff=1e13
.ends inv_1
