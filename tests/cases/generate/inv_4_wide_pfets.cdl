* DELIBERATE BAD INPUT: every pfet finger is 1.01 um wide, one width step
* over the top of the p range (1.00 um) in the technology file, so the
* generator must refuse the sizing.
.SUBCKT inv_4 A Y VGND VPWR
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
XMP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
XMP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
XMP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
.ENDS inv_4
