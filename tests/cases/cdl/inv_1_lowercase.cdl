* inv_1 written with lower-case cards, upper-case sizes, spaces around the
* equals signs and a continuation line. The reader must take it as inv_1.
.subckt inv_1 A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8
+ W=0.42 L=0.15
xmp Y A VPWR VPWR SKY130_FD_PR__PFET_01V8 w = 0.84 l = 0.15
.ends INV_1
.end
