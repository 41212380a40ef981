# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The pin in column 2 (x = 0.92 um) is cut down to 1.785 to 1.950 um, so the
# only free met1 track it spans is at 1.87 um and an mcon there would stick
# 5 nm out of its top. It must give pin_access. limit_edits stops the top
# edge at 1.955 um, where the mcon just fits.
base: c2_1
expect: pin_access
edits:
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.85], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.85], edge: top, to: 1.950}
limit_edits:
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.85], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [0.92, 1.85], edge: top, to: 1.955}
