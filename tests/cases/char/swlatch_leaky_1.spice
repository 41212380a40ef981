* swlatch_leaky_1.spice  deliberate test bug: qb leaks to VGND
* swlatch_1 with 100k from qb to VGND, so a high qb comes out at 1.5 V
* against its 20k pull-up while Q is still right.
.subckt swlatch_leaky_1 S R Q VGND VPWR
SQUP  VPWR Q  VPWR qb pull_up
SQDN  Q VGND  qb VGND pull_down
SBUP  VPWR qb VPWR Q  pull_up
SBDN  qb VGND Q  VGND pull_down
SSET  qb VGND S  VGND force
SRST  Q  VGND R  VGND force
RLEAK VPWR VGND 1g
RQB   qb VGND 100k
.model pull_up   sw vt=0.9 vh=0 ron=20k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=20k roff=1e13
.model force     sw vt=0.9 vh=0 ron=1k  roff=1e13
.ends swlatch_leaky_1
