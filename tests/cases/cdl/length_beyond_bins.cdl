* DELIBERATE BAD INPUT: XMN is 20.2 um long. That is the lmax of the longest
* bin, which no bin of the model takes.
.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=20.2
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS inv_1
