# Deliberate test bug for the frame check, applied to a copy of c2_1.
# A poly stripe over a small diffusion is added under the nfet row, centred
# on the last site (x = 3.91 um). It must give gate_last_site.
base: c2_1
expect: gate_last_site
edits:
  - {op: add_rect, layer: diff, rect: [3.70, 0.30, 3.985, 0.50]}
  - {op: add_rect, layer: poly, rect: [3.835, 0.25, 3.985, 0.55]}
