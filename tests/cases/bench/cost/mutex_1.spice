* mutex_1.spice  arbiter of ideal switches with known parts
* Each grant follows its own request while the other request is low. The
* pull-up is two 4k switches in series, so 8k, and the pull-down one 6k
* switch. 4 fF on R1, 6 fF on R2, 1.25 fF on each grant.
.subckt mutex_1 R1 R2 G1 G2 VGND VPWR
SU1R  VPWR u1   R1   VGND up_high
SU1G  u1   G1   VGND R2   up_low
SD1R  G1   VGND VGND R1   down_low
SD1G  G1   VGND R2   VGND down_high
SU2R  VPWR u2   R2   VGND up_high
SU2G  u2   G2   VGND R1   up_low
SD2R  G2   VGND VGND R2   down_low
SD2G  G2   VGND R1   VGND down_high
CR1   R1   VGND 4f
CR2   R2   VGND 6f
CG1   G1   VGND 1.25f
CG2   G2   VGND 1.25f
.model up_high   sw vt=0.9  vh=0 ron=4k roff=1e13
.model up_low    sw vt=-0.9 vh=0 ron=4k roff=1e13
.model down_high sw vt=0.9  vh=0 ron=6k roff=1e13
.model down_low  sw vt=-0.9 vh=0 ron=6k roff=1e13
.ends mutex_1
