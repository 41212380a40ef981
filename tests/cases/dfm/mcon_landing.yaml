# An mcon on an li1 column with no met1 over it.
shapes:
  - [li1,  0.36,  0.55,  0.56,  1.45]
  - [mcon, 0.375, 0.915, 0.545, 1.085]
findings:
  - {rule: mcon_landing, value: 0}
singles: {licon: 0, mcon: 0}
