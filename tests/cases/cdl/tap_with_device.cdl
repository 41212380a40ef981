* DELIBERATE TEST BUG: tap holding a device, which a cell with no logic must not have.
.SUBCKT tap VGND VPWR
XMN VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS tap
