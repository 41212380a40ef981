* buf_2_inverting.spice  stand-in of the opposite sense, X is !A
.subckt buf_2 A X VGND VPWR
SUP   VPWR X    VPWR A    pull_up
SDOWN X    VGND A    VGND pull_down
CA    A    VGND 5f
CX    X    VGND 2.5f
.model pull_up   sw vt=0.9 vh=0 ron=5k   roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=2.5k roff=1e13
.ends buf_2
