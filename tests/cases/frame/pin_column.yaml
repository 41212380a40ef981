# Deliberate test bug for the frame check, applied to a copy of inv_1.
# Both side edges of the li1 pin nearest (0.92, 1.81) move 5 nm right, so the
# pin sits 5 nm off its column. It must give pin_column.
base: inv_1
expect: pin_column
edits:
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.81], edge: right, by: 0.005}
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.81], edge: left, by: 0.005}
