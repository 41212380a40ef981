# Deliberate test bug for the frame check, applied to a copy of inv_1.
# Both side edges of the poly nearest (0.69, 0.9), the gate stripe, move
# 5 nm right, so the gates sit 5 nm off the site centre. It must give
# gate_column.
base: inv_1
expect: gate_column
edits:
  - {op: move_edge, layer: poly, near: [0.69, 0.9], edge: right, by: 0.005}
  - {op: move_edge, layer: poly, near: [0.69, 0.9], edge: left, by: 0.005}
