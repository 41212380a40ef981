* inv_4 with every nfet finger at 0.55 um and every pfet finger at 1.00 um,
* the tops of both ranges in the technology file. It must generate.
.SUBCKT inv_4 A Y VGND VPWR
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS inv_4
