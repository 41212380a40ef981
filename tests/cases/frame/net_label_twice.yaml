# Deliberate test bug for the frame check, applied to a copy of c2_1.
# One inner net label is placed twice on li1, on the VGND and VPWR rails'
# li1, so the one name stands for two places. It must give net_label.
base: c2_1
expect: net_label
edits:
  - {op: add_label, layer: li1_label, text: xb, at: [1.84, 0.0]}
  - {op: add_label, layer: li1_label, text: xb, at: [1.84, 4.08]}
