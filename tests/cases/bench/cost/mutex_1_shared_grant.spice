* mutex_1_shared_grant.spice  switch arbiter whose G2 is R1 or R2
* G1 is right, but G2 rises with either request, so the grants are not
* exclusive in the R1 handshake.
.subckt mutex_1 R1 R2 G1 G2 VGND VPWR
SU1R  VPWR u1   R1   VGND up_high
SU1G  u1   G1   VGND R2   up_low
SD1R  G1   VGND VGND R1   down_low
SD1G  G1   VGND R2   VGND down_high
SU2A  VPWR G2   R1   VGND up_high
SU2B  VPWR G2   R2   VGND up_high
SD2A  G2   d2   VGND R1   down_low
SD2B  d2   VGND VGND R2   down_low
CR1   R1   VGND 4f
CR2   R2   VGND 6f
CG1   G1   VGND 1.25f
CG2   G2   VGND 1.25f
.model up_high   sw vt=0.9  vh=0 ron=4k roff=1e13
.model up_low    sw vt=-0.9 vh=0 ron=4k roff=1e13
.model down_high sw vt=0.9  vh=0 ron=6k roff=1e13
.model down_low  sw vt=-0.9 vh=0 ron=6k roff=1e13
.ends mutex_1
