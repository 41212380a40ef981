# Deliberate test bug for the frame check, applied to a copy of tap.
# The met1 label VPWR moves off its rail pin to (0.23, 2.0). It must give
# rails.
base: tap
expect: rails
edits:
  - {op: move_label, layer: met1_label, text: VPWR, to: [0.23, 2.0]}
