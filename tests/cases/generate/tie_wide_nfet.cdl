* DELIBERATE BAD INPUT: XMN_LO is 0.60 um wide beside a 0.84 um pfet, which
* leaves 0.575 um between the two gate-contact rows where the pads need
* 0.580 um, so the generator must refuse the sizing.
.SUBCKT tie HI LO VGND VPWR
XMP_HI HI LO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_LO LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
.ENDS tie
