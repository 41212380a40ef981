* inv_4.spice  four-finger inverter of ideal switches with known parts
* Four 10k pull-ups and four 5k pull-downs in parallel, so 2.5k and 1.25k.
* 20 fF on A, 5 fF on Y.
.subckt inv_4 A Y VGND VPWR
SUP1   VPWR Y    VPWR A    pull_up
SUP2   VPWR Y    VPWR A    pull_up
SUP3   VPWR Y    VPWR A    pull_up
SUP4   VPWR Y    VPWR A    pull_up
SDOWN1 Y    VGND A    VGND pull_down
SDOWN2 Y    VGND A    VGND pull_down
SDOWN3 Y    VGND A    VGND pull_down
SDOWN4 Y    VGND A    VGND pull_down
CA     A    VGND 20f
CY     Y    VGND 5f
.model pull_up   sw vt=0.9 vh=0 ron=10k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=5k  roff=1e13
.ends inv_4
