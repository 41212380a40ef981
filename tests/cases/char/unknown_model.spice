* unknown_model.spice  inverter built of a device the kit does not have
.subckt unknown_model A Y VGND VPWR
XMN Y A VGND VGND nokit_nfet w=0.42 l=0.15
XMP Y A VPWR VPWR nokit_pfet w=0.84 l=0.15
.ends unknown_model
