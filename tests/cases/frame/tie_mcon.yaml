# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The tie mcon nearest (1.15, 4.08) is deleted, so the VPWR tie has no mcon
# in site 2. It must give tie_cut.
base: inv_1
expect: tie_cut
edits:
  - {op: delete, layer: mcon, near: [1.15, 4.08]}
