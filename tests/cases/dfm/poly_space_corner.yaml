# Two poly pads corner to corner, 0.15 um by 0.20 um apart (0.25 um at the
# target), then 0.15 um by 0.195 um (0.246 um).
rule:  poly_space
value: 0.246
target:
  - [poly, 0.0, 0.0, 0.3, 0.3]
  - [poly, 0.45, 0.5, 0.75, 0.8]
under:
  - [poly, 0.0, 0.0, 0.3, 0.3]
  - [poly, 0.45, 0.495, 0.75, 0.795]
