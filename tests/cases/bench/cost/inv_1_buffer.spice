* inv_1_buffer.spice  stand-in of the opposite sense, Y follows A
.subckt inv_1 A Y VGND VPWR
SUP   VPWR Y    A    VGND on_high
SDOWN Y    VGND VGND A    on_low
CA    A    VGND 5f
CY    Y    VGND 1.25f
.model on_high sw vt=0.9  vh=0 ron=10k roff=1e13
.model on_low  sw vt=-0.9 vh=0 ron=5k  roff=1e13
.ends inv_1
