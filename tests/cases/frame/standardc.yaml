# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The top edge of areaid.standardc moves to y = 4.075 um while the boundary
# stays at 4.08 um. It must give standardc.
base: inv_1
expect: standardc
edits:
  - {op: move_edge, layer: standardc, near: [0.69, 4.08], edge: top, to: 4.075}
