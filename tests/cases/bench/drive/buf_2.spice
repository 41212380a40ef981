* buf_2.spice  buffer of ideal switches with known parts
* Pull-up 5k, pull-down 2.5k. 6 fF on A, 2 fF on X.
.subckt buf_2 A X VGND VPWR
SUP   VPWR X    A    VGND on_high
SDOWN X    VGND VGND A    on_low
CA    A    VGND 6f
CX    X    VGND 2f
.model on_high sw vt=0.9  vh=0 ron=5k   roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=2.5k roff=1e13
.ends buf_2
