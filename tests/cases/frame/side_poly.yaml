# Deliberate test bug for the frame check, applied to a copy of c2_1.
# A poly rectangle is added in the gate-contact row with its right edge
# 0.120 um from the right side (4.14 um), 5 nm past the 0.125 um clearance.
# It must give side_poly. limit_edits stops it at exactly 0.125 um.
base: c2_1
expect: side_poly
edits:
  - {op: add_rect, layer: poly, rect: [3.80, 1.72, 4.020, 1.90]}
limit_edits:
  - {op: add_rect, layer: poly, rect: [3.80, 1.72, 4.015, 1.90]}
