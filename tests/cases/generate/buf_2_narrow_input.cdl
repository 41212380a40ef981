* buf_2 with both input devices at 0.42 um and the output fingers at the
* tops of their ranges (0.55 um nfets, 1.00 um pfets). The empty site
* between the input and the output lets each strip step, so the generator
* must draw both widths.
.SUBCKT buf_2 A X VGND VPWR
XMN_A  xb A  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A  xb A  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN_X1 X  xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN_X2 X  xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP_X1 X  xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XMP_X2 X  xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS buf_2
