# Deliberate test bug for the frame check, applied to a copy of c2_1.
# An li1 rectangle clear of both li1 rails is added with its left edge at
# x = 0.095 um, 5 nm past the 0.10 um side clearance. It must give side_li1.
# limit_edits puts the edge at exactly 0.10 um.
base: c2_1
expect: side_li1
edits:
  - {op: add_rect, layer: li1, rect: [0.095, 1.30, 0.265, 1.60]}
limit_edits:
  - {op: add_rect, layer: li1, rect: [0.100, 1.30, 0.270, 1.60]}
