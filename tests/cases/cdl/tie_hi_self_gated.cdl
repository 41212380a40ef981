* ============================================================================
* tie_hi_self_gated.cdl  tie whose HI pfet is gated by HI
* ============================================================================

.SUBCKT tie HI LO VGND VPWR
XMP_HI HI HI VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_LO LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS tie
