* ============================================================================
* mutex_1.cdl  mutual exclusion element with metastability filter
* ============================================================================

* g1b and g2b are the two NAND2 outputs of the latch. Each grant is pulled
* up from the other latch node, so it stays low until the latch has settled
* with the two nodes more than a threshold apart. The series pfet and the
* parallel nfet gated by the other grant hold a grant low until the other
* one has fallen, which covers a handover into a large load.

.SUBCKT mutex_1 R1 R2 G1 G2 VGND VPWR

* latch, client 1
XMN_R1  g1b R1  n1   VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN_L1  n1  g2b VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMP_R1  g1b R1  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
XMP_L1  g1b g2b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15

* latch, client 2
XMN_R2  g2b R2  n2   VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN_L2  n2  g1b VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMP_R2  g2b R2  VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
XMP_L2  g2b g1b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15

* filter, grant 1
XMN_F1  G1  g1b VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN_H1  G1  G2  VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMP_F1  G1  g1b f1   VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
XMP_H1  f1  G2  g2b  VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15

* filter, grant 2
XMN_F2  G2  g2b VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN_H2  G2  G1  VGND VGND sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMP_F2  G2  g2b f2   VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
XMP_H2  f2  G1  g1b  VPWR sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
.ENDS mutex_1
