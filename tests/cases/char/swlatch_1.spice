* swlatch_1.spice  set-reset latch of ideal switches with the inner net qb
* Q and qb are cross-coupled inverters of 20k switches. S pulls qb and R
* pulls Q to VGND through 1k. 1 Gohm between the rails.
.subckt swlatch_1 S R Q VGND VPWR
SQUP  VPWR Q  VPWR qb pull_up
SQDN  Q VGND  qb VGND pull_down
SBUP  VPWR qb VPWR Q  pull_up
SBDN  qb VGND Q  VGND pull_down
SSET  qb VGND S  VGND force
SRST  Q  VGND R  VGND force
RLEAK VPWR VGND 1g
.model pull_up   sw vt=0.9 vh=0 ron=20k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=20k roff=1e13
.model force     sw vt=0.9 vh=0 ron=1k  roff=1e13
.ends swlatch_1
