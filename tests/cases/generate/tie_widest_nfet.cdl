* tie with XMN_LO at 0.595 um beside a 0.84 um pfet, which leaves exactly
* the 0.580 um that the two gate pads need. It must generate.
.SUBCKT tie HI LO VGND VPWR
XMP_HI HI LO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_LO LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
.ENDS tie
