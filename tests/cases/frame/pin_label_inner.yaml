# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A second label Y, in capitals like a pin, is added on li1 outside every
# pin. It must give pin_label.
base: inv_1
expect: pin_label
edits:
  - {op: add_label, layer: li1_label, text: Y, at: [0.46, 0.0]}
