* mutex_handover.sp  mutex_1 handing its grant over under a large load
* ============================================================================

* ipctune.benches.mutex puts in the models, the cells and the parameters vdd,
* ramp, load1, load2, rise1, fall1, rise2, fall2, tstop and step. Each
* request rises at its rise time and falls at its fall time. The releasing
* grant carries the largest load of the characterisation table and the other
* one the tuning load.

VDD  vpwr 0 {vdd}
VGND vgnd 0 0

* Requests
VR1 r1 0 PWL(0 0 {rise1} 0 {rise1+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0)
VR2 r2 0 PWL(0 0 {rise2} 0 {rise2+ramp} {vdd} {fall2} {vdd} {fall2+ramp} 0)

* Arbiter and its grant loads
XMUTEX r1 r2 g1 g2 vgnd vpwr mutex_1
CG1    g1 0 {load1}
CG2    g2 0 {load2}

.tran 1p {tstop} 0 {step}
.end
