* cost_buf_2.sp  buf_2 through a kit inv_1 driver, one rise and one fall of A
* ============================================================================

* ipctune.benches.cost puts in the models, the cells and the parameters vdd,
* ramp, load, t0, period and step. The load is twice the tuning load. The
* driver inverts, so A rises as a_in falls at t0, and X follows A. A falls
* again one period later, and the run ends half a period after that edge.

* Supplies, one for the cell and one for its driver
VBUF  buf_vpwr  0 {vdd}
VDRV  drv       0 {vdd}
VGND  vgnd      0 0

* Driver input
VA a_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+period} 0 {t0+period+ramp} {vdd})

* buf_2 and its driver
XDRV   a_in vgnd vgnd drv drv a sky130_fd_sc_hd__inv_1
XBUF   a x vgnd buf_vpwr buf_2
CLOAD  x 0 {load}

.tran 1p {t0+1.5*period} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata cost_buf_2.txt v(a_in) v(x) i(vbuf) i(vdrv)
.endc
.end
