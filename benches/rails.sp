* rails.sp  supply current and rail capacitance of tap and fill
* ============================================================================

* Each cell gets its own supply, so a short or a leak in one cell shows as
* that cell's current alone. The ramp charges the rail capacitance, which is
* read as charge over swing.

.param vdd=1.8
VTAP  TAP_VPWR  0 DC {vdd} PWL(0 0 1n {vdd})
VFILL FILL_VPWR 0 DC {vdd} PWL(0 0 1n {vdd})
VGND  VGND      0 0
XTAP  VGND TAP_VPWR  tap
XFILL VGND FILL_VPWR fill

.control
set num_threads=1
op
let tap_current_pa  = abs(i(vtap))*1e12
let fill_current_pa = abs(i(vfill))*1e12
print tap_current_pa
print fill_current_pa
tran 1p 2n
meas tran tap_charge  integ i(vtap)  from=0 to=2n
meas tran fill_charge integ i(vfill) from=0 to=2n
meas tran supply find v(tap_vpwr) at=2n
let tap_rail_ff  = abs(tap_charge)/supply*1e15
let fill_rail_ff = abs(fill_charge)/supply*1e15
print tap_rail_ff
print fill_rail_ff
.endc
.end
