# Deliberate test bug for the frame check, applied to a copy of tap.
# The nwell top edge moves to y = 4.345 um, 5 nm under its 4.35 um place
# (tie strip top plus 0.18 um). It must give nwell_top.
base: tap
expect: nwell_top
edits:
  - {op: move_edge, layer: nwell, near: [0.23, 4.35], edge: top, to: 4.345}
limit_edits:
  - {op: move_edge, layer: nwell, near: [0.23, 4.35], edge: top, to: 4.350}
