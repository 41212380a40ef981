* rc_1.spice  resistor from A to Y, a buffer with no supply current
.subckt rc_1 A Y VGND VPWR
R1 A Y 10k
.ends rc_1
