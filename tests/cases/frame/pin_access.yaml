# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The Y pin in column 8 (x = 3.68 um) is cut down to 1.785 to 2.290 um. An
# mcon fits on the free met1 track at 1.87 um, but on the next track at
# 2.21 um it would stick 5 nm out of the top, so net Y reaches one track of
# the two needed. It must give pin_access. limit_edits stops the top edge at
# 2.295 um, where the second mcon just fits.
base: c2_1
expect: pin_access
edits:
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: top, to: 2.290}
limit_edits:
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: top, to: 2.295}
