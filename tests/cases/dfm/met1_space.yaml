# Two met1 wires 0.17 um apart at the target, then 0.165 um.
rule:  met1_space
value: 0.165
target:
  - [met1, 0.0, 1.7, 1.0, 1.87]
  - [met1, 0.0, 2.04, 1.0, 2.21]
under:
  - [met1, 0.0, 1.7, 1.0, 1.87]
  - [met1, 0.0, 2.035, 1.0, 2.205]
