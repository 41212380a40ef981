* tie.sp  tie outputs after a supply ramp from 0 V
* ============================================================================

* ipctune.benches.tie puts in the models, the cell and the parameters vdd,
* supply_ramp, load, stop and step. VPWR ramps from 0 V, both outputs start
* discharged and each carries the tuning load.

VVPWR vpwr 0 PWL(0 0 {supply_ramp} {vdd})
VVGND vgnd 0 0

XTIE  hi lo vgnd vpwr tie
CHI   hi 0 {load}
CLO   lo 0 {load}

.tran 1p {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata tie.txt v(vpwr) v(hi) v(lo)
.endc
.end
