* slow_1.spice  300k resistor from A to Y, a buffer too slow for the default settle window
.subckt slow_1 A Y VGND VPWR
R1 A Y 300k
.ends slow_1
