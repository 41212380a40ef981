# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The top edge of the nfet's drain contact moves up 2.5 nm, half a step of
# the 5 nm manufacturing grid. It must give off_grid. limit_edits moves it a
# whole step, which is on the grid.
base: inv_1
expect: off_grid
edits:
  - {op: move_edge, layer: licon, near: [0.92, 0.915], edge: top, by: 0.0025}
limit_edits:
  - {op: move_edge, layer: licon, near: [0.92, 0.915], edge: top, by: 0.005}
