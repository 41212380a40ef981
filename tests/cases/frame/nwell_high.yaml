# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The nwell bottom edge moves to y = 1.915 um, 5 nm over Y_NW (1.91 um).
# It must give nwell_bottom. limit_edits leaves the edge at exactly 1.91 um.
base: c2_1
expect: nwell_bottom
edits:
  - {op: move_edge, layer: nwell, near: [2.07, 1.91], edge: bottom, to: 1.915}
limit_edits:
  - {op: move_edge, layer: nwell, near: [2.07, 1.91], edge: bottom, to: 1.910}
