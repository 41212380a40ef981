* inv_1 with XMN at 0.55 um, the top of the nfet range in the technology
* file. It must generate.
.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS inv_1
