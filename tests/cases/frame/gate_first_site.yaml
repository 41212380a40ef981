# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A poly stripe over a small diffusion is added under the nfet row, centred
# on the first site (x = 0.23 um). It must give gate_first_site. Both shapes
# keep their side clearances exactly, so no side finding comes with it.
base: inv_1
expect: gate_first_site
edits:
  - {op: add_rect, layer: diff, rect: [0.155, 0.30, 0.40, 0.50]}
  - {op: add_rect, layer: poly, rect: [0.155, 0.25, 0.305, 0.55]}
