* mutex.sp  mutex_1 requests at a set separation, grants on the tuning load
* ============================================================================

* ipctune.benches.mutex puts in the models, the cells and the parameters vdd,
* ramp, load, t1, sep, tstop and step, and changes sep between runs. R1 rises
* at t1 and R2 sep later, so a positive sep favours client 1.

VDD  vpwr 0 {vdd}
VGND vgnd 0 0

* Requests
VR1 r1 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd})
VR2 r2 0 PWL(0 0 {t1+sep} 0 {t1+sep+ramp} {vdd})

* Arbiter and its grant loads
XMUTEX r1 r2 g1 g2 vgnd vpwr mutex_1
CG1    g1 0 {load}
CG2    g2 0 {load}

.tran 1p {tstop} 0 {step}
.end
