* ============================================================================
* fill.cdl  rails and well, one site
* ============================================================================

.SUBCKT fill VGND VPWR
.ENDS fill
