# Deliberate test bug for the frame check, applied to a copy of inv_1.
# A label of an inner net is added in the first site, between the strips,
# where no li1 is drawn. It must give net_label.
base: inv_1
expect: net_label
edits:
  - {op: add_label, layer: li1_label, text: n1, at: [0.23, 2.04]}
