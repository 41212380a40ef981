* DELIBERATE BAD INPUT: XMN is 0.835 um wide, over the nfet range in the
* technology file and 5 nm over the 0.83 um that the template holds between
* the nfet strip's edge and the gate-contact row.
.SUBCKT inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.835 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ENDS inv_1
