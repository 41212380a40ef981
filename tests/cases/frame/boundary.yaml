# Deliberate test bug for the frame check, applied to a copy of inv_1.
# The boundary rectangle is deleted. It must give boundary.
base: inv_1
expect: boundary
edits:
  - {op: delete, layer: boundary, near: [0.69, 2.04]}
