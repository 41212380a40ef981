# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A licon is added over the nfet diffusion centred at x = 0.465 um, 5 nm off
# the site boundary at 0.46 um. It must give contact_column.
base: inv_1
expect: contact_column
edits:
  - {op: add_rect, layer: licon, rect: [0.38, 0.83, 0.55, 1.00]}
