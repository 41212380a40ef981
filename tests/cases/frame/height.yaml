# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The top edges of the boundary and of areaid.standardc move to y = 4.085 um,
# 5 nm over the 4.08 um cell height. It must give height.
base: c2_1
expect: height
edits:
  - {op: move_edge, layer: boundary, near: [2.07, 4.08], edge: top, to: 4.085}
  - {op: move_edge, layer: standardc, near: [2.07, 4.08], edge: top, to: 4.085}
limit_edits:
  - {op: move_edge, layer: boundary, near: [2.07, 4.08], edge: top, to: 4.080}
  - {op: move_edge, layer: standardc, near: [2.07, 4.08], edge: top, to: 4.080}
