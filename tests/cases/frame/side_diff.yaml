# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The left edge of the diffusion nearest (0, 0.9) moves to x = 0.150 um,
# 5 nm inside the 0.155 um side clearance. It must give side_diff.
# limit_edits moves the same edge to exactly 0.155 um, which must pass.
base: inv_1
expect: side_diff
edits:
  - {op: move_edge, layer: diff, near: [0.0, 0.9], edge: left, to: 0.150}
limit_edits:
  - {op: move_edge, layer: diff, near: [0.0, 0.9], edge: left, to: 0.155}
