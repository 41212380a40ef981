# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The right edges of the boundary and of areaid.standardc move to
# x = 1.375 um, 5 nm short of three sites (1.38 um). It must give width_sites.
base: inv_1
expect: width_sites
edits:
  - {op: move_edge, layer: boundary, near: [1.38, 2.04], edge: right, to: 1.375}
  - {op: move_edge, layer: standardc, near: [1.38, 2.04], edge: right, to: 1.375}
limit_edits:
  - {op: move_edge, layer: boundary, near: [1.38, 2.04], edge: right, to: 1.380}
  - {op: move_edge, layer: standardc, near: [1.38, 2.04], edge: right, to: 1.380}
