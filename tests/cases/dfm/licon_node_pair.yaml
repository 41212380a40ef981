# The node of licon_node_room.yaml with two cuts stacked at the 0.34 um pitch.
shapes:
  - [diff,  0.0,   0.705, 0.92,  1.295]
  - [poly,  0.155, 0.575, 0.305, 1.425]
  - [poly,  0.615, 0.575, 0.765, 1.425]
  - [li1,   0.36,  0.55,  0.56,  1.45]
  - [licon, 0.375, 0.745, 0.545, 0.915]
  - [licon, 0.375, 1.085, 0.545, 1.255]
findings: []
singles: {licon: 0, mcon: 0}
