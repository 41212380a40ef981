* mutex_arcs.sp  mutex_1 handing its grant over, both grants loaded
* ============================================================================

* ipctune.benches.mutex_arcs puts in the models, the cells and the parameters
* vdd, setup, ramp, load1, load2, rise1, fall1, rise2 and fall2, and changes
* them between runs. Each request rises at its rise time in the setup ramp
* and falls at its fall time in the ramp of the table point.

VDD  vpwr 0 {vdd}
VGND vgnd 0 0

* Requests
VR1 r1 0 PWL(0 0 {rise1} 0 {rise1+setup} {vdd} {fall1} {vdd} {fall1+ramp} 0)
VR2 r2 0 PWL(0 0 {rise2} 0 {rise2+setup} {vdd} {fall2} {vdd} {fall2+ramp} 0)

* Arbiter and its grant loads
XMUTEX r1 r2 g1 g2 vgnd vpwr mutex_1
CG1    g1 0 {load1}
CG2    g2 0 {load2}

.end
