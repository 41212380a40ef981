* inv_1_weak_pull_up.spice  switch inverter whose pull-up fights 30k to ground
* The 10k pull-up against 30k holds Y high at 0.75 of the supply.
.subckt inv_1 A Y VGND VPWR
SUP   VPWR Y    VPWR A    pull_up
SDOWN Y    VGND A    VGND pull_down
RDOWN Y    VGND 30k
CA    A    VGND 5f
CY    Y    VGND 1.25f
.model pull_up   sw vt=0.9 vh=0 ron=10k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=5k  roff=1e13
.ends inv_1
