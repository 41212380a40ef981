* cost_c2_2.sp  c2_2 alone, two four-phase handshakes through kit inv_1 drivers
* ============================================================================

* cost_c2_1.sp with c2_2 in place of c2_1, so both C-elements are costed
* over the same handshakes. ipctune.benches.cost puts in the models, the cells
* and the parameters vdd, ramp, load, t0, period and step. The load is twice
* the tuning load. Every cell input is driven by its own kit inv_1, so each
* driver input is the inverse of the cell input. A rises at t0, B one period
* later, then A falls and B falls. The second handshake runs with B first.

* Supplies, one for the cell and one for its drivers
VC2      c2_vpwr   0 {vdd}
VC2DRV   c2_drv    0 {vdd}
VGND     vgnd      0 0

* Driver inputs
VA a_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+2*period} 0 {t0+2*period+ramp} {vdd}
+ {t0+5*period} {vdd} {t0+5*period+ramp} 0
+ {t0+7*period} 0 {t0+7*period+ramp} {vdd})
VB b_in 0 PWL(0 {vdd} {t0+period} {vdd} {t0+period+ramp} 0
+ {t0+3*period} 0 {t0+3*period+ramp} {vdd}
+ {t0+4*period} {vdd} {t0+4*period+ramp} 0
+ {t0+6*period} 0 {t0+6*period+ramp} {vdd})

* c2_2 and its drivers
XC2A  a_in vgnd vgnd c2_drv c2_drv c2_a sky130_fd_sc_hd__inv_1
XC2B  b_in vgnd vgnd c2_drv c2_drv c2_b sky130_fd_sc_hd__inv_1
XC2   c2_a c2_b c2_y vgnd c2_vpwr c2_2
CC2   c2_y 0 {load}

.tran 1p {t0+7.5*period} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata cost_c2_2.txt v(a_in) v(b_in) v(c2_y) i(vc2) i(vc2drv)
.endc
.end
