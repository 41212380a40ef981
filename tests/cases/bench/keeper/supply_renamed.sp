* supply_renamed.sp  deliberate test bug: the cell supply is VCELL, not VC2
* ============================================================================

* A copy of benches/keeper_c2_1.sp with one source renamed. The bench must
* refuse it before any run.

* ipctune.benches.keeper puts in the models, the cells and the parameters vdd,
* ramp, load, t0, period and step. Each cell input is driven by its own kit
* inv_1, so each driver input is the inverse of the cell input. The run starts
* with A = B = 0 and Y low. Both driver inputs fall at t0, so A and B rise
* together, and both rise again one period later. The run ends one period
* after the second edge.

* Supplies, one for the cell and one shared by both drivers
VCELL c2_vpwr  0 {vdd}
VDRV  drv      0 {vdd}
VGND  vgnd     0 0

* Driver inputs
VA a_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+period} 0 {t0+period+ramp} {vdd})
VB b_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+period} 0 {t0+period+ramp} {vdd})

* c2_1 and its drivers
XDRVA  a_in vgnd vgnd drv drv a sky130_fd_sc_hd__inv_1
XDRVB  b_in vgnd vgnd drv drv b sky130_fd_sc_hd__inv_1
XC2    a b y vgnd c2_vpwr c2_1
CLOAD  y 0 {load}

.tran 1p {t0+2*period} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata keeper_c2_1.txt v(a_in) v(b_in) v(y)
.endc
.end
