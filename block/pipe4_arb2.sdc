# =============================================================================
# pipe4_arb2.sdc  timing constraints of pipe4_arb2
# =============================================================================

# -----------------------------------------------------------------------------
# Handshake loops
# -----------------------------------------------------------------------------

# Each stage and the one after it form a loop: the stage's Y, A to Y of the
# next stage, the acknowledge inverter between them and back into B. Every
# loop is cut at that B input, so the request path from in_req through the
# arbiter, the stages and the fork to out_req stays timed, and so does each
# out_ack through the joins into stage4. The fork and the joins close no loop
# inside the block. OpenSTA breaks these loops at the same arcs when it
# levelizes, and it does so whatever the SDC disables, so an arc cut anywhere
# else would leave a second disabled arc in each loop.

# stage1, stage2 and ack1
set_disable_timing -from B -to Y [get_cells stage1]

# stage2, stage3 and ack2
set_disable_timing -from B -to Y [get_cells stage2]

# stage3, stage4 and ack3
set_disable_timing -from B -to Y [get_cells stage3]
