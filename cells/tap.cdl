* ============================================================================
* tap.cdl  well and substrate ties, one site
* ============================================================================

.SUBCKT tap VGND VPWR
.ENDS tap
