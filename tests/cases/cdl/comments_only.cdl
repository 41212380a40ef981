* DELIBERATE BAD INPUT: comments only, the file holds no .SUBCKT.
* XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
