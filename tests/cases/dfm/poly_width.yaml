# A poly line through field, 0.18 um wide at the target, then 0.175 um.
rule:  poly_width
value: 0.175
target:
  - [poly, 0.0, 0.0, 0.18, 1.0]
under:
  - [poly, 0.0, 0.0, 0.175, 1.0]
