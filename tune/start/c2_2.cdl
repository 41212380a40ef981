* ============================================================================
* c2_2.cdl  static two-input C-element, two-finger output
* ============================================================================

* The hold devices are gated by Y and sit in series with the inputs, so an
* input change cuts the hold path before it drives xb. No device fights.

.SUBCKT c2_2 A B Y VGND VPWR

* pull-down of xb: A.B + Y.(A + B)
XMN_A   xb  A  ns  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_B   ns  B  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_YH  xb  Y  nh  VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_A2  nh  A  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_B2  nh  B  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pull-up of xb: !A.!B + !Y.(!A + !B)
XMP_A   xb  A  ps  VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_B   ps  B  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_YH  xb  Y  ph  VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_A2  ph  A  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_B2  ph  B  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* output inverter, two fingers
XMN_X1  Y   xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_X2  Y   xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_X1  Y   xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_X2  Y   xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS c2_2
