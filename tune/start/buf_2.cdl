* ============================================================================
* buf_2.cdl  buffer, an inverter driving a two-finger inverter
* ============================================================================

.SUBCKT buf_2 A X VGND VPWR

* input inverter
XMN_A  xb A  VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_A  xb A  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* output inverter, two fingers
XMN_X1 X  xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN_X2 X  xb VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP_X1 X  xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP_X2 X  xb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS buf_2
