# A 0.15 um gate over an nfet strip with its 0.13 um endcaps on both sides.
shapes:
  - [diff, 0.0,   0.705, 1.0,   1.125]
  - [poly, 0.425, 0.575, 0.575, 1.255]
findings: []
singles: {licon: 0, mcon: 0}
