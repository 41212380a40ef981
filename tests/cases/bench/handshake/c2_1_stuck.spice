* c2_1_stuck.spice  stand-in whose output is held at ground by a resistor
.subckt c2_1 A B Y VGND VPWR
RY Y VGND 1k
CA A VGND 10f
CB B VGND 10f
.ends c2_1
