* ============================================================================
* tie.cdl  tie cell, HI = 1 and LO = 0
* ============================================================================

* Neither output is a rail: the pfet that drives HI is gated by LO and the
* nfet that drives LO is gated by HI, so each gate sits behind a channel and
* no gate oxide touches a rail. As the supply ramps from 0, LO starts low,
* which turns the pfet on, HI follows VPWR and turns the nfet on.

.SUBCKT tie HI LO VGND VPWR
XMP_HI HI LO VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN_LO LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS tie
