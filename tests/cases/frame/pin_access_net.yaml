# Deliberate test bug for the frame check, applied to a copy of c2_1.
# The Y pin in column 8 (x = 3.68 um) is cut down to 1.785 to 2.120 um, which
# reaches the free met1 track at 1.87 um only. A second Y pin is added in
# column 7 (x = 3.22 um) over the same span, so both pins reach the same
# track and net Y still reaches one track of the two needed. It must give
# pin_access. In limit_edits the column 7 pin spans 2.125 to 2.295 um and
# reaches only the track at 2.21 um, which gives the net its second track.
base: c2_1
expect: pin_access
edits:
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: top, to: 2.120}
  - {op: add_rect, layer: li1_pin, rect: [3.135, 1.785, 3.305, 2.120]}
  - {op: add_label, layer: li1_label, text: Y, at: [3.22, 1.95]}
limit_edits:
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: bottom, to: 1.785}
  - {op: move_edge, layer: li1_pin, near: [3.68, 2.0], edge: top, to: 2.120}
  - {op: add_rect, layer: li1_pin, rect: [3.135, 2.125, 3.305, 2.295]}
  - {op: add_label, layer: li1_label, text: Y, at: [3.22, 2.21]}
