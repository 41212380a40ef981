# Two tap blocks 0.31 um apart at the target, then 0.305 um.
rule:  tap_space
value: 0.305
target:
  - [tap, 0.0, 0.0, 0.4, 0.4]
  - [tap, 0.71, 0.0, 1.11, 0.4]
under:
  - [tap, 0.0, 0.0, 0.4, 0.4]
  - [tap, 0.705, 0.0, 1.105, 0.4]
