# Deliberate test bug for the frame check, applied to a copy of c2_1.
# An li1 strap drops from the VGND rail to 1.00 um with its left edge at
# x = 0.095 um. Only its part inside the rail band is a rail strap, so the
# rest is 5 nm past the 0.10 um side clearance. It must give side_li1.
# limit_edits puts the edge at exactly 0.10 um.
base: c2_1
expect: side_li1
edits:
  - {op: add_rect, layer: li1, rect: [0.095, 0.0, 0.295, 1.00]}
limit_edits:
  - {op: add_rect, layer: li1, rect: [0.100, 0.0, 0.300, 1.00]}
