# The met1 patch of mcon_room.yaml 0.645 um tall, 5 nm short of room for a
# second cut.
shapes:
  - [li1,  0.36,  0.55,  0.56,  1.45]
  - [met1, 0.345, 0.675, 0.575, 1.32]
  - [mcon, 0.375, 0.915, 0.545, 1.085]
findings: []
singles: {licon: 0, mcon: 1}
