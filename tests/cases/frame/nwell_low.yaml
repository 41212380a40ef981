# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The nwell bottom edge moves to y = 1.905 um, 5 nm under Y_NW (1.91 um).
# It must give nwell_bottom. limit_edits leaves the edge at exactly 1.91 um.
base: inv_1
expect: nwell_bottom
edits:
  - {op: move_edge, layer: nwell, near: [0.69, 1.91], edge: bottom, to: 1.905}
limit_edits:
  - {op: move_edge, layer: nwell, near: [0.69, 1.91], edge: bottom, to: 1.910}
