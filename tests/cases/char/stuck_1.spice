* stuck_1.spice  inverter whose output never leaves VGND
.subckt stuck_1 A Y VGND VPWR
CIN A VGND 1f
RY  Y VGND 1k
.ends stuck_1
