* inv_4.spice  inverter of ideal switches with known parts
* Pull-up 4k, pull-down 1.25k. 20 fF on A, 5 fF on Y.
.subckt inv_4 A Y VGND VPWR
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
CA    A    VGND 20f
CY    Y    VGND 5f
.model pull_up   sw vt=0.9 vh=0 ron=4k    roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=1.25k roff=1e13
.ends inv_4
