# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A met1 rectangle clear of both rails is added with its right edge 0.080 um
# from the right side (1.38 um), 5 nm past the 0.085 um clearance. It must
# give side_met1. limit_edits stops it at exactly 0.085 um.
base: inv_1
expect: side_met1
edits:
  - {op: add_rect, layer: met1, rect: [1.00, 1.60, 1.300, 1.77]}
limit_edits:
  - {op: add_rect, layer: met1, rect: [1.00, 1.60, 1.295, 1.77]}
