# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The nwell left edge moves to x = -0.185 um, 5 nm short of the 0.19 um
# extension past the cell side. It must give nwell_side.
base: inv_1
expect: nwell_side
edits:
  - {op: move_edge, layer: nwell, near: [-0.19, 3.0], edge: left, to: -0.185}
limit_edits:
  - {op: move_edge, layer: nwell, near: [-0.19, 3.0], edge: left, to: -0.190}
