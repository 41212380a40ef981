# Deliberate test bug for the frame check, applied to a copy of c2_1.
# Two labelled li1 pins are added in column 1 (x = 0.46 um), one over the
# met1 tracks at 0.51 and 0.85 um and one over the tracks at 3.23 and
# 3.57 um, so each reaches the two tracks a pin needs. Column 1 then holds at
# least two pins.
# The names P and Q are placeholders. It must give two_pins_column.
base: c2_1
expect: two_pins_column
edits:
  - {op: add_rect, layer: li1_pin, rect: [0.375, 0.42, 0.545, 0.94]}
  - {op: add_label, layer: li1_label, text: P, at: [0.46, 0.68]}
  - {op: add_rect, layer: li1_pin, rect: [0.375, 3.14, 0.545, 3.66]}
  - {op: add_label, layer: li1_label, text: Q, at: [0.46, 3.40]}
