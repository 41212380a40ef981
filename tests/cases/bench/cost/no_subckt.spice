* no_subckt.spice  netlist that defines another cell under the name of inv_1
.subckt inv_2 A Y VGND VPWR
RY Y VGND 1k
.ends inv_2
