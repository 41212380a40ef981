# Deliberate test bug for the frame check, applied to a copy of fill.
# A licon is added in the middle of the fill cell, which may hold rails and
# well only. It must give fill_content.
base: fill
expect: fill_content
edits:
  - {op: add_rect, layer: licon, rect: [0.145, 1.00, 0.315, 1.17]}
