# Deliberate test bug for the frame check, applied to a copy of tap.
# The tie licon nearest (0.23, 0) is deleted, so the VGND tie has no licon in
# site 0. It must give tie_cut.
base: tap
expect: tie_cut
edits:
  - {op: delete, layer: licon, near: [0.23, 0.0]}
