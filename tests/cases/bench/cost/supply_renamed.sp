* supply_renamed.sp  deliberate test bug: the mutex_1 supply is VCELL, not VMUTEX
* ============================================================================

* A copy of benches/cost_mutex_1.sp with one source renamed. The bench must
* refuse it before any run.

* ipctune.benches.cost puts in the models, the cells and the parameters vdd,
* ramp, load, t0, period and step. Each request is driven by its own kit
* inv_1, so each driver input is the inverse of its request. R1 rises at t0
* and falls one period later while R2 stays low. R2 then does the same two
* periods after R1, and the run ends half a period after its fall.

* Supplies, one for the cell and one shared by both drivers
VCELL   mutex_vpwr  0 {vdd}
VDRV    drv         0 {vdd}
VGND    vgnd        0 0

* Driver inputs
VR1 r1_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+period} 0 {t0+period+ramp} {vdd})
VR2 r2_in 0 PWL(0 {vdd} {t0+2*period} {vdd} {t0+2*period+ramp} 0
+ {t0+3*period} 0 {t0+3*period+ramp} {vdd})

* mutex_1, its drivers and its grant loads
XDRV1   r1_in vgnd vgnd drv drv r1 sky130_fd_sc_hd__inv_1
XDRV2   r2_in vgnd vgnd drv drv r2 sky130_fd_sc_hd__inv_1
XMUTEX  r1 r2 g1 g2 vgnd mutex_vpwr mutex_1
CG1     g1 0 {load}
CG2     g2 0 {load}

.tran 1p {t0+3.5*period} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata cost_mutex_1.txt v(r1_in) v(r2_in) v(g1) v(g2) i(vcell) i(vdrv)
.endc
.end
