# Two li1 columns 0.20 um apart at the target, then 0.195 um.
rule:  li1_space
value: 0.195
target:
  - [li1, 0.0, 0.0, 0.2, 1.0]
  - [li1, 0.4, 0.0, 0.6, 1.0]
under:
  - [li1, 0.0, 0.0, 0.2, 1.0]
  - [li1, 0.395, 0.0, 0.595, 1.0]
