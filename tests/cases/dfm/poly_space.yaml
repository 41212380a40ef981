# Two poly lines 0.25 um apart at the target, then 0.245 um.
rule:  poly_space
value: 0.245
target:
  - [poly, 0.0, 0.0, 0.3, 1.0]
  - [poly, 0.55, 0.0, 0.85, 1.0]
under:
  - [poly, 0.0, 0.0, 0.3, 1.0]
  - [poly, 0.545, 0.0, 0.845, 1.0]
