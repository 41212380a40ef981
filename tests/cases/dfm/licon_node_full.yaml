# The node of licon_node_room.yaml 0.585 um tall, 5 nm short of room for a
# second cut.
shapes:
  - [diff,  0.0,   0.705, 0.92,  1.29]
  - [poly,  0.155, 0.575, 0.305, 1.42]
  - [poly,  0.615, 0.575, 0.765, 1.42]
  - [li1,   0.36,  0.55,  0.56,  1.45]
  - [licon, 0.375, 0.91,  0.545, 1.08]
findings: []
singles: {licon: 1, mcon: 0}
