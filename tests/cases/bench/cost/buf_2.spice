* buf_2.spice  buffer of ideal switches with known parts
* Input inverter: pull-up 10k, pull-down 5k into 2 fF on xb. Output
* inverter: pull-up 5k, pull-down 2.5k. 5 fF on A, 2.5 fF on X.
.subckt buf_2 A X VGND VPWR
SUPA   VPWR xb   VPWR A    up_a
SDOWNA xb   VGND A    VGND down_a
SUPX   VPWR X    VPWR xb   up_x
SDOWNX X    VGND xb   VGND down_x
CA     A    VGND 5f
CXB    xb   VGND 2f
CX     X    VGND 2.5f
.model up_a   sw vt=0.9 vh=0 ron=10k roff=1e13
.model down_a sw vt=0.9 vh=0 ron=5k  roff=1e13
.model up_x   sw vt=0.9 vh=0 ron=5k  roff=1e13
.model down_x sw vt=0.9 vh=0 ron=2.5k roff=1e13
.ends buf_2
