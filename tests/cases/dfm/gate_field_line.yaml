# A 0.15 um poly line over both strips, which keeps the gate length through
# the field between them.
shapes:
  - [diff, 0.0,   0.705, 1.0,   1.125]
  - [diff, 0.0,   2.535, 1.0,   3.375]
  - [poly, 0.425, 0.575, 0.575, 3.505]
findings:
  - {rule: poly_width, value: 0.15}
singles: {licon: 0, mcon: 0}
