# Deliberate test bug for the frame check, applied to a copy of tap.
# The bottom edge of the tap strip nearest (0.23, 4.08) moves up to
# y = 3.995 um, 5 nm short of its 3.99 um place. It must give tie_strip.
base: tap
expect: tie_strip
edits:
  - {op: move_edge, layer: tap, near: [0.23, 4.08], edge: bottom, to: 3.995}
limit_edits:
  - {op: move_edge, layer: tap, near: [0.23, 4.08], edge: bottom, to: 3.990}
