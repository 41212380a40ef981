* DELIBERATE TEST BUG: inv_1 without its pfet, so Y is not driven while A is low.
.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS inv_1
