# A met1 wire 0.17 um tall at the target, then 0.165 um.
rule:  met1_width
value: 0.165
target:
  - [met1, 0.0, 1.785, 1.0, 1.955]
under:
  - [met1, 0.0, 1.785, 1.0, 1.95]
