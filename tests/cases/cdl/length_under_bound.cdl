* DELIBERATE BAD INPUT: XMP is 0.145 um long, one grid step under the 0.15 um minimum length.
.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.145
.ENDS inv_1
