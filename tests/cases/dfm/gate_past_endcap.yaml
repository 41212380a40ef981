# The gate of gate_endcap.yaml continued 0.05 um past its top endcap, where
# the gate length is no longer exempt.
shapes:
  - [diff, 0.0,   0.705, 1.0,   1.125]
  - [poly, 0.425, 0.575, 0.575, 1.305]
findings:
  - {rule: poly_width, value: 0.15}
singles: {licon: 0, mcon: 0}
