# Deliberate test bug for the frame check, applied to a copy of fill.
# The nwell rectangle is deleted. It must give nwell.
base: fill
expect: nwell
edits:
  - {op: delete, layer: nwell, near: [0.23, 3.0]}
