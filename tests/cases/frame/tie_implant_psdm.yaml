# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The bottom edge of the psdm under the VGND tie moves to y = -0.21 um, 5 nm
# short of its -0.215 um place. It must give tie_implant.
base: c2_1
expect: tie_implant
edits:
  - {op: move_edge, layer: psdm, near: [2.07, 0.0], edge: bottom, to: -0.210}
limit_edits:
  - {op: move_edge, layer: psdm, near: [2.07, 0.0], edge: bottom, to: -0.215}
