* broken.spice  inv_1 made of a cell that no netlist defines
.subckt inv_1 A Y VGND VPWR
XU A Y VGND VPWR absent_cell
.ends inv_1
