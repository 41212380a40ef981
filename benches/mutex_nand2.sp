* mutex_nand2.sp  two cross-coupled kit nand2_1 at a set request separation
* ============================================================================

* ipctune.benches.mutex puts in the models, the cells and the parameters vdd,
* ramp, t1, sep, tstop and step, and changes sep between runs. The latch
* nodes g1b and g2b carry the names of mutex_1's, and each drives the input
* of a kit inv_1, the first gate of the filter that such an arbiter needs.
* Each request drives the nand input next to the output, as R1 and R2 do in
* mutex_1.

VDD  vpwr 0 {vdd}
VGND vgnd 0 0

* Requests
VR1 r1 0 PWL(0 0 {t1} 0 {t1+ramp} {vdd})
VR2 r2 0 PWL(0 0 {t1+sep} 0 {t1+sep+ramp} {vdd})

* Latch and filter inputs
XLATCH1 r1 g2b vgnd vgnd vpwr vpwr g1b sky130_fd_sc_hd__nand2_1
XLATCH2 r2 g1b vgnd vgnd vpwr vpwr g2b sky130_fd_sc_hd__nand2_1
XFILTER1 g1b vgnd vgnd vpwr vpwr g1 sky130_fd_sc_hd__inv_1
XFILTER2 g2b vgnd vgnd vpwr vpwr g2 sky130_fd_sc_hd__inv_1

.tran 1p {tstop} 0 {step}
.end
