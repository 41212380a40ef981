# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The left edge of the nsdm over the VPWR tie moves to x = -0.225 um, 5 nm
# short of the 0.23 um overhang past the cell side. It must give tie_implant.
base: inv_1
expect: tie_implant
edits:
  - {op: move_edge, layer: nsdm, near: [-0.23, 4.08], edge: left, to: -0.225}
limit_edits:
  - {op: move_edge, layer: nsdm, near: [-0.23, 4.08], edge: left, to: -0.230}
