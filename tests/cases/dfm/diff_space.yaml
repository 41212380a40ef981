# Two diffusion strips 0.31 um apart at the target, then 0.305 um.
rule:  diff_space
value: 0.305
target:
  - [diff, 0.0, 0.0, 1.0, 0.42]
  - [diff, 0.0, 0.73, 1.0, 1.15]
under:
  - [diff, 0.0, 0.0, 1.0, 0.42]
  - [diff, 0.0, 0.725, 1.0, 1.145]
