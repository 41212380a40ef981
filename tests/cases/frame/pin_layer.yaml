# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A met1 pin labelled A is added on a met1 rectangle at column 1, away from
# the rails. It must give pin_layer.
base: inv_1
expect: pin_layer
edits:
  - {op: add_rect, layer: met1, rect: [0.375, 1.60, 0.545, 1.77]}
  - {op: add_rect, layer: met1_pin, rect: [0.375, 1.60, 0.545, 1.77]}
  - {op: add_label, layer: met1_label, text: A, at: [0.46, 1.685]}
