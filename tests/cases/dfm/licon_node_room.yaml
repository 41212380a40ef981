# One licon on a 0.59 um tall diffusion node between two gates at the 0.46 um
# pitch, which has room for a second cut (0.51 um of cuts plus 0.04 um twice).
shapes:
  - [diff,  0.0,   0.705, 0.92,  1.295]
  - [poly,  0.155, 0.575, 0.305, 1.425]
  - [poly,  0.615, 0.575, 0.765, 1.425]
  - [li1,   0.36,  0.55,  0.56,  1.45]
  - [licon, 0.375, 0.915, 0.545, 1.085]
findings:
  - {rule: licon_single, value: 1}
singles: {licon: 0, mcon: 0}
