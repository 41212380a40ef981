* mutex_power_up.sp  mutex_1 released from both latch nodes low
* ============================================================================

* ipctune.benches.mutex puts in the models, the cells and the parameters vdd,
* load, tstop and step. Both requests are high throughout, and the initial
* condition holds both latch nodes at 0 V, a state that no input can hold
* but a power-up can leave.

VDD  vpwr 0 {vdd}
VGND vgnd 0 0

* Requests
VR1 r1 0 {vdd}
VR2 r2 0 {vdd}

* Arbiter and its grant loads
XMUTEX r1 r2 g1 g2 vgnd vpwr mutex_1
CG1    g1 0 {load}
CG2    g2 0 {load}

.ic v(xmutex.g1b)=0 v(xmutex.g2b)=0
.tran 1p {tstop} 0 {step}
.end
