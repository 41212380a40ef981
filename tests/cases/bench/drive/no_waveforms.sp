* no_waveforms.sp  deliberate test bug: the inv_4 deck without its wrdata line
* ============================================================================

* A copy of benches/cost_inv_4.sp that runs but writes no waveform file.

* ipctune.benches.cost puts in the models, the cells and the parameters vdd,
* ramp, load, t0, period and step. The load is four times the tuning load.
* The driver inverts, so A rises as a_in falls at t0 and falls again one
* period later. The run ends half a period after the second edge.

* Supplies, one for the cell and one for its driver
VINV  inv_vpwr  0 {vdd}
VDRV  drv       0 {vdd}
VGND  vgnd      0 0

* Driver input
VA a_in 0 PWL(0 {vdd} {t0} {vdd} {t0+ramp} 0
+ {t0+period} 0 {t0+period+ramp} {vdd})

* inv_4 and its driver
XDRV   a_in vgnd vgnd drv drv a sky130_fd_sc_hd__inv_1
XINV   a y vgnd inv_vpwr inv_4
CLOAD  y 0 {load}

.tran 1p {t0+1.5*period} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
.endc
.end
