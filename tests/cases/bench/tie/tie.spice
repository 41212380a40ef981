* tie.spice  tie of resistors with known parts
* HI is pulled to VPWR and LO to VGND through 100k each, and each output
* carries 1.25 fF of its own, so with the bench's 8.75 fF load both nets
* have a time constant of 1 ns.
.subckt tie HI LO VGND VPWR
RHI VPWR HI   100k
RLO LO   VGND 100k
CHI HI   VGND 1.25f
CLO LO   VGND 1.25f
.ends tie
