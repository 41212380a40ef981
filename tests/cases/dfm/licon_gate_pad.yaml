# A gate contact on a 0.27 x 0.33 um poly pad over an nfet gate, joined by a
# 0.18 um field line, with li1 over the cut.
shapes:
  - [diff,  0.0,   0.705, 0.92,  1.125]
  - [poly,  0.385, 0.575, 0.535, 1.255]
  - [poly,  0.37,  1.255, 0.55,  1.645]
  - [poly,  0.325, 1.645, 0.595, 1.975]
  - [licon, 0.375, 1.725, 0.545, 1.895]
  - [li1,   0.295, 1.71,  0.625, 1.91]
findings: []
singles: {licon: 1, mcon: 0}
