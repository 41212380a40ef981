* swcz_1.spice  C-element Y of ideal switches with Z, a slow copy of A
* Y is pulled up through two 10k switches when A and B are high, down through
* two 10k switches when both are low, and held on its load otherwise. Z follows
* A through 300k, so it settles slowly after a setup edge on A.
.subckt swcz_1 A B Y Z VGND VPWR
SUPA   VPWR upper A VGND pull_up
SUPB   upper Y B VGND pull_up
SDOWNA Y lower VPWR A pull_down
SDOWNB lower VGND VPWR B pull_down
RZ     A Z 300k
RLEAK  VPWR VGND 1g
.model pull_up   sw vt=0.9 vh=0 ron=10k roff=1e13
.model pull_down sw vt=0.9 vh=0 ron=10k roff=1e13
.ends swcz_1
