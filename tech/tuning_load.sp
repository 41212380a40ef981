* tuning_load.sp  input capacitance of the starting inv_1

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/inv_1.spice"
.temp 25
.option num_threads=1

vdd vpwr 0 1.8
vss vgnd 0 0
vin a 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0)
xdut a y vgnd vpwr inv_1

.control
set num_threads=1
tran 1p 5n
meas tran q_rise integ i(vin) from=0.5n to=2.5n
meas tran q_fall integ i(vin) from=2.5n to=4.5n
let cin_rise = -q_rise / 1.8
let cin_fall = q_fall / 1.8
print cin_rise cin_fall
.endc
.end
