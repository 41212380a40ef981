* ============================================================================
* inv_1.cdl  inverter, one nfet and one pfet
* ============================================================================

.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ENDS inv_1
