# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The li1 label A moves to (0.23, 1.0), in the first site where no pin can
# be. It must give pin_label.
base: inv_1
expect: pin_label
edits:
  - {op: move_label, layer: li1_label, text: A, to: [0.23, 1.0]}
