* DELIBERATE TEST INPUT: three inverters in a ring, which has no fixed point.
.SUBCKT ring3 VGND VPWR
XMN_b b a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_b b a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_c c b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_c c b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_a a c VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_a a c VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS ring3
