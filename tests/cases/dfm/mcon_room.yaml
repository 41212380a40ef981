# One mcon from an li1 column to a 0.23 x 0.65 um met1 patch, which has room
# for a second cut (0.53 um of cuts plus 0.06 um twice).
shapes:
  - [li1,  0.36,  0.55,  0.56,  1.45]
  - [met1, 0.345, 0.675, 0.575, 1.325]
  - [mcon, 0.375, 0.915, 0.545, 1.085]
findings:
  - {rule: mcon_single, value: 1}
singles: {licon: 0, mcon: 0}
