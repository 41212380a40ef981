* rc2_1.spice  rc_1 with a second output Z tied to Y through 10 ohm
* Both loads sit on one node, so an edge through the 10k sees twice the load.
.subckt rc2_1 A Y Z VGND VPWR
R1 A Y 10k
R2 Y Z 10
.ends rc2_1
