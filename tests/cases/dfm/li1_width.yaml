# An li1 column 0.20 um wide at the target, then 0.195 um.
rule:  li1_width
value: 0.195
target:
  - [li1, 0.36, 0.0, 0.56, 1.0]
under:
  - [li1, 0.36, 0.0, 0.555, 1.0]
