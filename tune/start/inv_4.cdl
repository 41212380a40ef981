* ============================================================================
* inv_4.cdl  inverter, four nfet and four pfet fingers
* ============================================================================

* The fingers share their source and drain contacts: VGND, Y, VGND, Y, VGND
* under the nfets and VPWR, Y, VPWR, Y, VPWR under the pfets.

.SUBCKT inv_4 A Y VGND VPWR
XMN1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP3 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS inv_4
